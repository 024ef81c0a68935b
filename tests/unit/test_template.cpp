// The template reader refuses a missing key, an unknown key, a bad number and a value off
// the 0.005 um grid, each with its line.
#include <gtest/gtest.h>

#include "testutil.hpp"

#include <fstream>
#include <regex>
#include <sstream>

#include "template/template.hpp"

using namespace kocgen;

namespace {

std::string committed() { return kocgen::test::slurp("template/sg13g2.tmpl"); }

// The 1-based line of the first line that starts with `key =`.
int line_of(const std::string& text, const std::string& key) {
    std::istringstream in(text);
    std::string line;
    for (int n = 1; std::getline(in, line); ++n)
        if (line.rfind(key + " =", 0) == 0) return n;
    return -1;
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& with) {
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    while (std::getline(in, line)) out << (line.rfind(key + " =", 0) == 0 ? with : line) << "\n";
    return out.str();
}

std::string error_of(const std::string& text) {
    try {
        parse_template(text, "case.tmpl");
    } catch (const TemplateError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

TEST(Template, CommittedFileLoads) {
    Template t = parse_template(committed(), "sg13g2.tmpl");
    EXPECT_EQ(t.kit, "ihp-sg13g2");
    EXPECT_EQ(t.height, 3780);
    EXPECT_EQ(t.site, 480);
    EXPECT_EQ(t.rail_width, 440);
    EXPECT_EQ(t.activ.layer, 1);
    EXPECT_EQ(t.metal1_pin.datatype, 2);
    EXPECT_EQ(t.m1_b, 180);
    EXPECT_EQ(t.m1_d_area, 90000);  // 0.09 um2 in nm2
    EXPECT_EQ(t.metal2_x_pitch, 420);
    EXPECT_EQ(t.metal1_y_pitch, 480);
}

TEST(Template, RefusesMissingKey) {
    std::string text = replace_line(committed(), "rail_width", "");
    std::string e = error_of(text);
    EXPECT_NE(e.find("missing key rail_width in [row]"), std::string::npos) << e;
    EXPECT_NE(e.find("case.tmpl:"), std::string::npos) << e;
}

TEST(Template, RefusesMissingTable) {
    std::string text = committed();
    text = std::regex_replace(text, std::regex("\\[tracks\\]"), "[trackz]");
    std::string e = error_of(text);
    EXPECT_NE(e.find("missing table [tracks]"), std::string::npos) << e;
}

TEST(Template, RefusesUnknownKeyWithItsLine) {
    std::string base = committed();
    int line = line_of(base, "site");
    std::string text = replace_line(base, "site", "site = 0.48\nsite_width = 0.48");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line + 1) + ": unknown key row.site_width"), std::string::npos)
        << e;
}

TEST(Template, RefusesBadNumberWithItsLine) {
    std::string base = committed();
    int line = line_of(base, "height");
    std::string e = error_of(replace_line(base, "height", "height = \"3.78\""));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ": row.height is not a number"), std::string::npos) << e;
    // Not even TOML: the parser's line is given.
    e = error_of(replace_line(base, "height", "height = 3.78.1"));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ":"), std::string::npos) << e;
    e = error_of(replace_line(base, "height", "height = nan"));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ":"), std::string::npos) << e;
}

TEST(Template, RefusesValueOffGridWithItsLine) {
    std::string base = committed();
    int line = line_of(base, "gat_b");
    // 0.182 is 2 nm past a grid point; 0.185 is on the grid and loads.
    std::string e = error_of(replace_line(base, "gat_b", "gat_b = 0.182"));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ": rules.gat_b = 0.182"), std::string::npos) << e;
    EXPECT_NE(e.find("off the 0.005 um grid"), std::string::npos) << e;
    EXPECT_EQ(error_of(replace_line(base, "gat_b", "gat_b = 0.185")), "");
    // An area is held to the grid as written too.
    e = error_of(replace_line(base, "m1_d_area", "m1_d_area = 0.0901"));
    EXPECT_NE(e.find("off the 0.005 um grid"), std::string::npos) << e;
}

TEST(Template, RefusesBadLayer) {
    std::string base = committed();
    std::string e = error_of(replace_line(base, "activ", "activ = [1]"));
    EXPECT_NE(e.find("layers.activ must be [layer, datatype]"), std::string::npos) << e;
    e = error_of(replace_line(base, "activ", "activ = [1, 300]"));
    EXPECT_NE(e.find("out of 0..255"), std::string::npos) << e;
}

TEST(Template, RefusesMissingFile) {
    EXPECT_THROW(read_template("no/such/file.tmpl"), TemplateError);
}

TEST(Template, RefusesAFolder) {
    try {
        read_template(KOCGEN_SOURCE_DIR "/template");
        FAIL() << "a folder was read as the template";
    } catch (const TemplateError& e) {
        EXPECT_NE(std::string(e.what()).find("/template: is a folder, not a template"), std::string::npos) << e.what();
    }
}

// Each of these built a full GDS and LEF before the template's values were range-checked.
TEST(Template, RefusesZeroOrNegativeRuleValues) {
    std::string base = committed();
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"m1_b", "rules.m1_b must be positive"},
        {"gat_b", "rules.gat_b must be positive"},
        {"act_b", "rules.act_b must be positive"},
        {"m1_d_area", "rules.m1_d_area must be positive"},
        {"metal1_x_pitch", "tracks.metal1_x_pitch must be positive"},
        {"nmos_w_max", "devices.nmos_w_max must be positive"},
    };
    for (auto& [key, says] : cases) {
        int line = line_of(base, key);
        for (const char* value : {"0", "-0.18"}) {
            std::string e = error_of(replace_line(base, key, key + " = " + value));
            EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ": " + says), std::string::npos) << key << " " << e;
        }
        // The least positive value passes this check (it may fail another)
        EXPECT_EQ(error_of(replace_line(base, key, key + " = 0.005")).find("must be positive"), std::string::npos) << key;
    }
}

TEST(Template, TrackOffsetWithinItsPitch) {
    std::string base = committed();
    int line = line_of(base, "metal2_x_offset");
    EXPECT_EQ(error_of(replace_line(base, "metal2_x_offset", "metal2_x_offset = 0.415")), "");
    std::string e = error_of(replace_line(base, "metal2_x_offset", "metal2_x_offset = 0.42"));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ": tracks.metal2_x_offset is not under its pitch"),
              std::string::npos) << e;
    e = error_of(replace_line(base, "metal2_x_offset", "metal2_x_offset = -0.005"));
    EXPECT_NE(e.find("tracks.metal2_x_offset must be zero or more"), std::string::npos) << e;
}

TEST(Template, RefusesAnotherKit) {
    std::string base = committed();
    int line = line_of(base, "kit");
    std::string e = error_of(replace_line(base, "kit", "kit = \"nokit\""));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ": kit \"nokit\" is not ihp-sg13g2"), std::string::npos) << e;
}

TEST(Template, RefusesADeviceRangeOutOfOrder) {
    std::string base = committed();
    int line = line_of(base, "pmos_l_max");
    std::string e = error_of(replace_line(base, "pmos_l_max", "pmos_l_max = 0.125"));
    EXPECT_NE(e.find("case.tmpl:" + std::to_string(line) + ": devices.pmos_l_max is under devices.pmos_l_min"),
              std::string::npos) << e;
    EXPECT_EQ(error_of(replace_line(base, "pmos_l_max", "pmos_l_max = 0.13")), "");
}

TEST(Template, RowFingerLimits) {
    const Template& t = kocgen::test::tmpl();
    // NMOS from 0.48 um (the VSS tap's pSD and pSD.j) to 1.44 um (NWell less NW.d);
    // PMOS from 2.06 um (NWell and NW.c) to 3.30 um (pSD less pSD.i)
    EXPECT_EQ(row_finger_limit(t, false), 960);
    EXPECT_EQ(row_finger_limit(t, true), 1240);
    std::string e = error_of(replace_line(committed(), "nwell_y0", "nwell_y0 = 0.79"));
    EXPECT_NE(e.find("the row leaves no room for an NMOS finger"), std::string::npos) << e;
    EXPECT_EQ(error_of(replace_line(committed(), "nwell_y0", "nwell_y0 = 0.795")).find("NMOS"), std::string::npos);
}
