// kocgen: GDSII stream writer. Record layout after the GDSII Stream Format
// Manual (release 6.0): each record is a 2-byte length (header included),
// a record type byte and a data type byte, then the data, big-endian.
#include "gds/gds.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace kocgen {
namespace {

// Record types (high byte) with their data types (low byte).
constexpr uint16_t kHeader = 0x0002;
constexpr uint16_t kBgnLib = 0x0102;
constexpr uint16_t kLibName = 0x0206;
constexpr uint16_t kUnits = 0x0305;
constexpr uint16_t kEndLib = 0x0400;
constexpr uint16_t kBgnStr = 0x0502;
constexpr uint16_t kStrName = 0x0606;
constexpr uint16_t kEndStr = 0x0700;
constexpr uint16_t kBoundary = 0x0800;
constexpr uint16_t kText = 0x0C00;
constexpr uint16_t kLayer = 0x0D02;
constexpr uint16_t kDatatype = 0x0E02;
constexpr uint16_t kXY = 0x1003;
constexpr uint16_t kEndEl = 0x1100;
constexpr uint16_t kTextType = 0x1602;
constexpr uint16_t kString = 0x1906;

constexpr int kMaxRecordData = 0xFFFF - 4;  // the length word counts the 4 header bytes
constexpr int kMaxLayer = 32767;

// Fixed timestamp (last modified, last accessed): year, month, day, h, m, s.
constexpr int16_t kStamp[12] = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

class Writer {
public:
    std::vector<uint8_t> out;

    void record(uint16_t type, const std::vector<uint8_t>& data = {}) {
        const size_t len = data.size() + 4;
        put16(static_cast<uint16_t>(len));
        put16(type);
        out.insert(out.end(), data.begin(), data.end());
    }
    void int2(uint16_t type, const std::vector<int>& v) {
        std::vector<uint8_t> d;
        for (int x : v) {
            d.push_back(static_cast<uint8_t>((x >> 8) & 0xFF));
            d.push_back(static_cast<uint8_t>(x & 0xFF));
        }
        record(type, d);
    }
    void int4(uint16_t type, const std::vector<int64_t>& v) {
        std::vector<uint8_t> d;
        for (int64_t x : v) {
            const uint32_t u = static_cast<uint32_t>(static_cast<int32_t>(x));
            for (int s = 24; s >= 0; s -= 8) d.push_back(static_cast<uint8_t>((u >> s) & 0xFF));
        }
        record(type, d);
    }
    void real8(uint16_t type, const std::vector<double>& v) {
        std::vector<uint8_t> d;
        for (double x : v) {
            const uint64_t b = gds_real8_bits(x);
            for (int s = 56; s >= 0; s -= 8) d.push_back(static_cast<uint8_t>((b >> s) & 0xFF));
        }
        record(type, d);
    }
    void str(uint16_t type, const std::string& s) {
        std::vector<uint8_t> d(s.begin(), s.end());
        if (d.size() % 2) d.push_back(0);  // pad to even length with a NUL
        record(type, d);
    }

private:
    void put16(uint16_t v) {
        out.push_back(static_cast<uint8_t>(v >> 8));
        out.push_back(static_cast<uint8_t>(v & 0xFF));
    }
};

void check_coord(int64_t v, const std::string& what) {
    if (v < std::numeric_limits<int32_t>::min() || v > std::numeric_limits<int32_t>::max())
        throw std::invalid_argument("gds: " + what + " coordinate " + std::to_string(v) +
                                    " is outside int32");
}

void check_layer(const LayerSpec& l, const std::string& what) {
    if (l.layer < 0 || l.layer > kMaxLayer || l.datatype < 0 || l.datatype > kMaxLayer)
        throw std::invalid_argument("gds: " + what + " layer " + std::to_string(l.layer) + "/" +
                                    std::to_string(l.datatype) + " is outside 0..32767");
}

void check_string(const std::string& s, const std::string& what) {
    if (s.find('\0') != std::string::npos)
        throw std::invalid_argument("gds: " + what + " contains a NUL");
    if (s.size() > static_cast<size_t>(kMaxRecordData) - 1)
        throw std::invalid_argument("gds: " + what + " is too long for one record");
}

std::string rect_text(const Rect& r) {
    return "(" + std::to_string(r.x0) + "," + std::to_string(r.y0) + ")-(" +
           std::to_string(r.x1) + "," + std::to_string(r.y1) + ")";
}

}  // namespace

uint64_t gds_real8_bits(double v) {
    if (!std::isfinite(v)) throw std::invalid_argument("gds: real is not finite");
    if (v == 0.0) return 0;
    const uint64_t sign = std::signbit(v) ? (uint64_t{1} << 63) : 0;
    // |v| = f * 2^k, f in [0.5, 1); m = f * 2^53 is the double's 53-bit integer mantissa.
    int k = 0;
    const double f = std::frexp(std::fabs(v), &k);
    const uint64_t m = static_cast<uint64_t>(std::ldexp(f, 53));
    // Base-16 exponent e with 16^(e-1) <= |v| < 16^e: e = ceil(k / 4).
    const int e = (k >= 0) ? (k + 3) / 4 : -((-k) / 4);
    // mantissa = |v| * 2^56 / 16^e = m * 2^(k + 3 - 4e), and 0 <= k + 3 - 4e <= 3.
    const int shift = k + 3 - 4 * e;
    const uint64_t mant = m << shift;  // < 2^56, exact
    const int biased = e + 64;
    if (biased < 0 || biased > 127) throw std::invalid_argument("gds: real out of range");
    return sign | (static_cast<uint64_t>(biased) << 56) | mant;
}

double gds_real8_value(uint64_t bits) {
    const uint64_t mant = bits & ((uint64_t{1} << 56) - 1);
    const int e = static_cast<int>((bits >> 56) & 0x7F) - 64;
    // mant / 2^56 * 16^e; the uint64 -> double conversion rounds to nearest.
    const double v = std::ldexp(static_cast<double>(mant), 4 * e - 56);
    return (bits >> 63) ? -v : v;
}

std::vector<uint8_t> gds_bytes(const Layout& layout) {
    if (layout.name.empty()) throw std::invalid_argument("gds: the layout has no name");
    check_string(layout.name, "cell name");
    for (const Shape& s : layout.shapes) {
        const Rect& r = s.rect;
        if (r.x0 >= r.x1 || r.y0 >= r.y1)
            throw std::invalid_argument("gds: empty or inverted rectangle " + rect_text(r));
        check_coord(r.x0, "rectangle");
        check_coord(r.y0, "rectangle");
        check_coord(r.x1, "rectangle");
        check_coord(r.y1, "rectangle");
        check_layer(s.layer, "rectangle " + rect_text(r));
    }
    for (const Label& l : layout.labels) {
        check_coord(l.x, "label \"" + l.text + "\"");
        check_coord(l.y, "label \"" + l.text + "\"");
        check_layer(l.layer, "label \"" + l.text + "\"");
        check_string(l.text, "label text");
    }

    Writer w;
    w.int2(kHeader, {600});
    w.int2(kBgnLib, std::vector<int>(std::begin(kStamp), std::end(kStamp)));
    w.str(kLibName, "kocgen");
    // The database unit in user units (1 nm = 1e-3 um), then in metres.
    w.real8(kUnits, {1e-3, 1e-9});
    w.int2(kBgnStr, std::vector<int>(std::begin(kStamp), std::end(kStamp)));
    w.str(kStrName, layout.name);
    for (const Shape& s : layout.shapes) {
        const Rect& r = s.rect;
        w.record(kBoundary);
        w.int2(kLayer, {s.layer.layer});
        w.int2(kDatatype, {s.layer.datatype});
        w.int4(kXY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        w.record(kEndEl);
    }
    for (const Label& l : layout.labels) {
        w.record(kText);
        w.int2(kLayer, {l.layer.layer});
        w.int2(kTextType, {l.layer.datatype});
        w.int4(kXY, {l.x, l.y});
        w.str(kString, l.text);
        w.record(kEndEl);
    }
    w.record(kEndStr);
    w.record(kEndLib);
    return std::move(w.out);
}

void write_gds(const Layout& layout, const std::string& path) {
    const std::vector<uint8_t> bytes = gds_bytes(layout);
    const std::string tmp = path + ".tmp";
    {
        std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
        if (!f) throw std::runtime_error("gds: cannot open " + tmp + " for writing");
        f.write(reinterpret_cast<const char*>(bytes.data()),
                static_cast<std::streamsize>(bytes.size()));
        f.close();
        if (!f) {
            std::remove(tmp.c_str());
            throw std::runtime_error("gds: cannot write " + tmp);
        }
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) {
        std::remove(tmp.c_str());
        throw std::runtime_error("gds: cannot rename " + tmp + " to " + path);
    }
}

}  // namespace kocgen
