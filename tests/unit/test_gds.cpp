// Unit tests for the GDS writer: real-number encoding, determinism,
// record order and content, refused inputs, and write_gds to a file.
#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <iterator>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds/gds.hpp"

using namespace kocgen;

namespace {

struct Record {
    uint16_t type;  // record type and data type, e.g. 0x0002 for HEADER
    std::vector<uint8_t> data;
};

// Splits a stream into records by their length words; fails the test on a
// length that is odd, below 4, or past the end.
std::vector<Record> records(const std::vector<uint8_t>& b) {
    std::vector<Record> out;
    size_t i = 0;
    while (i < b.size()) {
        EXPECT_LE(i + 4, b.size());
        if (i + 4 > b.size()) break;
        const size_t len = (size_t{b[i]} << 8) | b[i + 1];
        EXPECT_GE(len, 4u);
        EXPECT_EQ(len % 2, 0u);
        EXPECT_LE(i + len, b.size());
        if (len < 4 || i + len > b.size()) break;
        Record r;
        r.type = static_cast<uint16_t>((b[i + 2] << 8) | b[i + 3]);
        r.data.assign(b.begin() + static_cast<long>(i) + 4, b.begin() + static_cast<long>(i + len));
        out.push_back(r);
        i += len;
    }
    return out;
}

std::vector<int32_t> int4s(const std::vector<uint8_t>& d) {
    std::vector<int32_t> v;
    for (size_t i = 0; i + 4 <= d.size(); i += 4)
        v.push_back(static_cast<int32_t>((uint32_t{d[i]} << 24) | (uint32_t{d[i + 1]} << 16) |
                                         (uint32_t{d[i + 2]} << 8) | uint32_t{d[i + 3]}));
    return v;
}

std::vector<int> int2s(const std::vector<uint8_t>& d) {
    std::vector<int> v;
    for (size_t i = 0; i + 2 <= d.size(); i += 2)
        v.push_back(static_cast<int16_t>((d[i] << 8) | d[i + 1]));
    return v;
}

uint64_t word8(const std::vector<uint8_t>& d, size_t at) {
    uint64_t w = 0;
    for (size_t i = 0; i < 8; ++i) w = (w << 8) | d[at + i];
    return w;
}

Layout small_layout() {
    Layout l;
    l.name = "INV";
    l.shapes.push_back({{1, 0}, {240, 300, 1200, 1000}, "n1"});
    l.shapes.push_back({{8, 0}, {-100, -240, 1440, 240}, "VSS"});
    l.labels.push_back({{8, 25}, 720, 1890, "A"});
    return l;
}

}  // namespace

// 1e-3 = 0.256 * 16^-2 and 1e-9 = 0.268435456 * 16^-7. The mantissa words
// below are the doubles' own mantissas shifted into 56 bits (exact); they
// are what KLayout 0.30.12 (/opt/eda) writes for a 0.001 um dbu (seen in the
// UNITS record of a file written with klayout.db). The often-quoted words
// 0x3E4189374BC6A7EF and 0x3944B82FA09B5A53 come from the decimal values
// 0.001 and 1e-9 (truncated and rounded to 56 bits respectively); they
// differ in the last bits and decode to the same doubles.
TEST(GdsReal8, KnownEncodings) {
    EXPECT_EQ(gds_real8_bits(1e-3), 0x3E4189374BC6A7F0ull);
    EXPECT_EQ(gds_real8_bits(1e-9), 0x3944B82FA09B5A54ull);
    EXPECT_EQ(gds_real8_value(0x3E4189374BC6A7EFull), 1e-3);
    EXPECT_EQ(gds_real8_value(0x3944B82FA09B5A53ull), 1e-9);
}

TEST(GdsReal8, SimpleValues) {
    EXPECT_EQ(gds_real8_bits(0.0), 0ull);
    EXPECT_EQ(gds_real8_bits(1.0), 0x4110000000000000ull);   // 1/16 * 16^1
    EXPECT_EQ(gds_real8_bits(-1.0), 0xC110000000000000ull);
    EXPECT_EQ(gds_real8_bits(0.5), 0x4080000000000000ull);   // 8/16 * 16^0
    EXPECT_EQ(gds_real8_bits(16.0), 0x4210000000000000ull);
    EXPECT_EQ(gds_real8_bits(0.0625), 0x4010000000000000ull);  // 1/16 * 16^0
}

TEST(GdsReal8, RoundTrip) {
    const double vs[] = {1e-3, 1e-9, 1.0, 0.3, 123456.789, 1e-30, 1e30, -2.5e-7, 7.0, 15.999};
    for (double v : vs) {
        EXPECT_EQ(gds_real8_value(gds_real8_bits(v)), v) << v;
        // Normalised: the top mantissa nibble is non-zero.
        EXPECT_NE(gds_real8_bits(v) & 0x00F0000000000000ull, 0ull) << v;
    }
}

TEST(GdsReal8, RefusesNonFiniteAndOutOfRange) {
    EXPECT_THROW(gds_real8_bits(std::numeric_limits<double>::infinity()), std::invalid_argument);
    EXPECT_THROW(gds_real8_bits(std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
    EXPECT_THROW(gds_real8_bits(1e300), std::invalid_argument);
    EXPECT_THROW(gds_real8_bits(1e-300), std::invalid_argument);
}

TEST(Gds, TwoCallsGiveIdenticalBytes) {
    const Layout l = small_layout();
    const std::vector<uint8_t> a = gds_bytes(l);
    const std::vector<uint8_t> b = gds_bytes(l);
    EXPECT_FALSE(a.empty());
    EXPECT_EQ(a, b);
}

TEST(Gds, RecordOrder) {
    const std::vector<Record> r = records(gds_bytes(small_layout()));
    const std::vector<uint16_t> want = {
        0x0002,                                  // HEADER
        0x0102,                                  // BGNLIB
        0x0206,                                  // LIBNAME
        0x0305,                                  // UNITS
        0x0502,                                  // BGNSTR
        0x0606,                                  // STRNAME
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,  // BOUNDARY LAYER DATATYPE XY ENDEL
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,
        0x0C00, 0x0D02, 0x1602, 0x1003, 0x1906, 0x1100,  // TEXT LAYER TEXTTYPE XY STRING ENDEL
        0x0700,                                  // ENDSTR
        0x0400,                                  // ENDLIB
    };
    std::vector<uint16_t> got;
    for (const Record& x : r) got.push_back(x.type);
    ASSERT_EQ(got, want);
    EXPECT_EQ(got.front(), 0x0002);
    EXPECT_EQ(got.back(), 0x0400);
}

TEST(Gds, RecordContent) {
    const std::vector<Record> r = records(gds_bytes(small_layout()));
    ASSERT_EQ(r.size(), 24u);
    EXPECT_EQ(int2s(r[0].data), std::vector<int>{600});
    const std::vector<int> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
    EXPECT_EQ(int2s(r[1].data), stamp);
    EXPECT_EQ(int2s(r[4].data), stamp);
    EXPECT_EQ(std::string(r[2].data.begin(), r[2].data.end()), "kocgen");
    ASSERT_EQ(r[3].data.size(), 16u);
    EXPECT_EQ(word8(r[3].data, 0), gds_real8_bits(1e-3));
    EXPECT_EQ(word8(r[3].data, 8), gds_real8_bits(1e-9));
    // "INV" has odd length: padded with one NUL.
    EXPECT_EQ(r[5].data, (std::vector<uint8_t>{'I', 'N', 'V', 0}));
    // First boundary: layer 1/0, five points closing the rectangle.
    EXPECT_EQ(int2s(r[7].data), std::vector<int>{1});
    EXPECT_EQ(int2s(r[8].data), std::vector<int>{0});
    EXPECT_EQ(int4s(r[9].data),
              (std::vector<int32_t>{240, 300, 1200, 300, 1200, 1000, 240, 1000, 240, 300}));
    // Second boundary has negative coordinates.
    EXPECT_EQ(int2s(r[12].data), std::vector<int>{8});
    EXPECT_EQ(int4s(r[14].data),
              (std::vector<int32_t>{-100, -240, 1440, -240, 1440, 240, -100, 240, -100, -240}));
    // Text: layer 8, texttype 25, one point, "A" padded.
    EXPECT_EQ(int2s(r[17].data), std::vector<int>{8});
    EXPECT_EQ(int2s(r[18].data), std::vector<int>{25});
    EXPECT_EQ(int4s(r[19].data), (std::vector<int32_t>{720, 1890}));
    EXPECT_EQ(r[20].data, (std::vector<uint8_t>{'A', 0}));
}

TEST(Gds, EvenNameIsNotPadded) {
    Layout l = small_layout();
    l.name = "NAND";
    const std::vector<Record> r = records(gds_bytes(l));
    ASSERT_GE(r.size(), 6u);
    EXPECT_EQ(r[5].data, (std::vector<uint8_t>{'N', 'A', 'N', 'D'}));
}

TEST(Gds, RefusesEmptyName) {
    Layout l = small_layout();
    l.name = "";
    EXPECT_THROW(gds_bytes(l), std::invalid_argument);
}

TEST(Gds, RefusesEmptyOrInvertedRect) {
    const Rect bad[] = {
        {100, 0, 100, 50},  // x0 == x1
        {0, 50, 100, 50},   // y0 == y1
        {200, 0, 100, 50},  // x0 > x1
        {0, 60, 100, 50},   // y0 > y1
    };
    for (const Rect& r : bad) {
        Layout l = small_layout();
        l.shapes.push_back({{8, 0}, r, ""});
        EXPECT_THROW(gds_bytes(l), std::invalid_argument)
            << r.x0 << "," << r.y0 << "," << r.x1 << "," << r.y1;
    }
}

TEST(Gds, RefusesCoordinateOutsideInt32) {
    const int64_t big = int64_t{2147483647} + 1;
    const int64_t small = int64_t{-2147483647} - 2;
    const Rect bad[] = {
        {small, 0, 10, 10},
        {0, small, 10, 10},
        {0, 0, big, 10},
        {0, 0, 10, big},
    };
    for (const Rect& r : bad) {
        Layout l = small_layout();
        l.shapes.push_back({{8, 0}, r, ""});
        EXPECT_THROW(gds_bytes(l), std::invalid_argument);
    }
    Layout lx = small_layout();
    lx.labels.push_back({{8, 25}, big, 0, "X"});
    EXPECT_THROW(gds_bytes(lx), std::invalid_argument);
    Layout ly = small_layout();
    ly.labels.push_back({{8, 25}, 0, small, "Y"});
    EXPECT_THROW(gds_bytes(ly), std::invalid_argument);
    // The int32 limits themselves are accepted.
    Layout ok = small_layout();
    ok.shapes.push_back({{8, 0}, {int64_t{-2147483647} - 1, 0, 2147483647, 10}, ""});
    EXPECT_NO_THROW(gds_bytes(ok));
}

TEST(Gds, RefusesLayerOutsideInt2) {
    Layout l = small_layout();
    l.shapes.push_back({{40000, 0}, {0, 0, 10, 10}, ""});
    EXPECT_THROW(gds_bytes(l), std::invalid_argument);
    Layout d = small_layout();
    d.labels.push_back({{8, -1}, 0, 0, "X"});
    EXPECT_THROW(gds_bytes(d), std::invalid_argument);
}

TEST(Gds, RefusesNulInString) {
    Layout l = small_layout();
    l.name = std::string("A\0B", 3);
    EXPECT_THROW(gds_bytes(l), std::invalid_argument);
}

TEST(Gds, WriteGdsWritesTheSameBytes) {
    const Layout l = small_layout();
    const std::string path = ::testing::TempDir() + "kocgen_test_gds.gds";
    write_gds(l, path);
    std::ifstream f(path, std::ios::binary);
    ASSERT_TRUE(f.good());
    const std::vector<uint8_t> got((std::istreambuf_iterator<char>(f)),
                                   std::istreambuf_iterator<char>());
    EXPECT_EQ(got, gds_bytes(l));
    std::ifstream tmp(path + ".tmp");
    EXPECT_FALSE(tmp.good());  // the .tmp file was renamed away
    std::remove(path.c_str());
}

TEST(Gds, WriteGdsThrowsWithPathOnIoError) {
    const std::string path = "/nonexistent-kocgen-dir/x.gds";
    try {
        write_gds(small_layout(), path);
        FAIL() << "no exception";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find(path), std::string::npos) << e.what();
    }
}
