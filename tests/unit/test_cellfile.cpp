// The cell file: C2_1 derives the expected devices; each refused input names its line.
#include <gtest/gtest.h>

#include "testutil.hpp"

#include "netlist/cellfile.hpp"

using namespace kocgen;
using kocgen::test::slurp;
using kocgen::test::tmpl;

namespace {

std::string error_of(const std::string& text) {
    try {
        parse_cell(text, "case.cell", tmpl());
    } catch (const CellError& e) {
        return e.what();
    }
    return "";
}

const char* kBase = R"(cell = "T"
ports = ["A", "B", "Y"]
[[stage]]
out = "x"
pdn = "A & B"
pun = "mirror"
wn = 0.74
wp = 1.12
[[stage]]
out = "Y"
pdn = "x"
pun = "dual"
wn = 0.74
wp = 1.12
)";

const Device* find(const Cell& c, const std::string& name) {
    for (auto& d : c.devices)
        if (d.name == name) return &d;
    return nullptr;
}

}  // namespace

TEST(CellFile, C2_1Derives) {
    Cell c = parse_cell(slurp("cells/C2_1/C2_1.cell"), "C2_1.cell", tmpl());
    EXPECT_EQ(c.name, "C2_1");
    ASSERT_EQ(c.devices.size(), 8u);
    EXPECT_EQ(c.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(c.outputs, (std::vector<std::string>{"Y"}));
    // Mirror stage: A at the output side in both rows.
    const Device* na = find(c, "MN_x.A");
    const Device* nb = find(c, "MN_x.B");
    const Device* pa = find(c, "MP_x.A");
    const Device* pb = find(c, "MP_x.B");
    ASSERT_TRUE(na && nb && pa && pb);
    EXPECT_EQ(na->drain, "x");
    EXPECT_EQ(na->source, nb->drain);
    EXPECT_EQ(nb->source, "VSS");
    EXPECT_EQ(pa->drain, "x");
    EXPECT_EQ(pa->source, pb->drain);
    EXPECT_EQ(pb->source, "VDD");
    EXPECT_EQ(na->w, 740);
    EXPECT_EQ(pa->w, 1120);
    EXPECT_EQ(na->l, 130);
    // Keeper: a weak inverter from Y to x, long channel.
    const Device* kn = find(c, "MN_keeper");
    const Device* kp = find(c, "MP_keeper");
    ASSERT_TRUE(kn && kp);
    EXPECT_EQ(kn->gate, "Y");
    EXPECT_EQ(kn->drain, "x");
    EXPECT_EQ(kn->source, "VSS");
    EXPECT_EQ(kp->source, "VDD");
    EXPECT_EQ(kn->w, 150);
    EXPECT_EQ(kn->l, 500);
}

TEST(CellFile, DualSwapsSeriesAndParallel) {
    std::string text = kBase;
    text.replace(text.find("pun = \"mirror\""), 14, "pun = \"dual\"");
    Cell c = parse_cell(text, "case.cell", tmpl());
    const Device* pa = find(c, "MP_x.A");
    const Device* pb = find(c, "MP_x.B");
    ASSERT_TRUE(pa && pb);
    EXPECT_EQ(pa->drain, "x");
    EXPECT_EQ(pa->source, "VDD");  // parallel: each from VDD to x
    EXPECT_EQ(pb->drain, "x");
    EXPECT_EQ(pb->source, "VDD");
}

TEST(CellFile, ExpressionParser) {
    EXPECT_EQ(to_string(parse_expr("(A | B) & C & D")), "((A | B) & C & D)");
    EXPECT_EQ(to_string(dual(parse_expr("(A | B) & C & D"))), "((A & B) | C | D)");
    EXPECT_EQ(to_string(parse_expr("A | B & C")), "(A | (B & C))");
    EXPECT_THROW(parse_expr("A & "), ExprError);
    EXPECT_THROW(parse_expr("(A | B"), ExprError);
    EXPECT_THROW(parse_expr("A ^ B"), ExprError);
}

TEST(CellFile, GarbledFileFailsWithItsLine) {
    std::string e = error_of(std::string(kBase) + "wn = = 3\n");
    EXPECT_NE(e.find("case.cell:15:"), std::string::npos) << e;
}

TEST(CellFile, BadExpressionFailsWithItsLine) {
    std::string text = kBase;
    text.replace(text.find("\"A & B\""), 7, "\"A & (B\"");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:5: pdn: column"), std::string::npos) << e;
}

TEST(CellFile, UnknownInput) {
    std::string text = kBase;
    text.replace(text.find("\"A & B\""), 7, "\"A & C\"");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:3: stage x: unknown input C"), std::string::npos) << e;
}

TEST(CellFile, CycleBetweenStages) {
    std::string text = kBase;
    text.replace(text.find("\"A & B\""), 7, "\"A & Y\"");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:3: stage x reads Y, a later stage (cycle between stages"), std::string::npos) << e;
}

TEST(CellFile, KeeperNodeWithNoDriver) {
    std::string e = error_of(std::string(kBase) + "[keeper]\nnode = \"z\"\nfrom = \"Y\"\nwn = 0.15\nwp = 0.15\nl = 0.5\n");
    EXPECT_NE(e.find("case.cell:16: keeper node z has no driver"), std::string::npos) << e;
}

TEST(CellFile, WidthUnderTheKitMinimum) {
    std::string text = kBase;
    text.replace(text.find("wn = 0.74"), 9, "wn = 0.145");  // one grid step under Act.a
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:7: wn = 0.145"), std::string::npos) << e;
    EXPECT_NE(e.find("Act.a"), std::string::npos) << e;
    text = kBase;
    text.replace(text.find("wn = 0.74"), 9, "wn = 0.15");  // at the minimum: loads
    EXPECT_EQ(error_of(text), "");
}

TEST(CellFile, WidthOffGrid) {
    std::string text = kBase;
    text.replace(text.find("wp = 1.12"), 9, "wp = 1.121");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:8: wp = 1.121"), std::string::npos) << e;
    EXPECT_NE(e.find("off the 0.005 um grid"), std::string::npos) << e;
}

TEST(CellFile, GateThatFloats) {
    // Port C drives no gate: it would float in the layout.
    std::string text = kBase;
    text.replace(text.find("[\"A\", \"B\", \"Y\"]"), 15, "[\"A\", \"B\", \"C\", \"Y\"]");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:2: input port C drives no gate"), std::string::npos) << e;
}

TEST(CellFile, UnknownKey) {
    std::string e = error_of(std::string(kBase) + "colour = \"red\"\n");
    EXPECT_NE(e.find("case.cell:15: unknown key colour in [[stage]]"), std::string::npos) << e;
}

TEST(CellFile, MissingFile) { EXPECT_THROW(read_cell("no/such.cell", tmpl()), CellError); }
