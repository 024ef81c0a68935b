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
