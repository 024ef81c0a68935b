// The cell file: C2_1 derives the expected devices; each refused input names its line.
#include <gtest/gtest.h>

#include "testutil.hpp"

#include "graph/rowgraph.hpp"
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
    EXPECT_EQ(kn->l, 700);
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

// An input that drives only a PMOS gate is used, and its device is a lone one.
TEST(CellFile, InputOnAPullUpAlone) {
    std::string text = kBase;
    text.replace(text.find("pdn = \"A & B\""), 13, "pdn = \"A\"");
    text.replace(text.find("pun = \"mirror\""), 14, "pun = \"A & B\"");
    EXPECT_EQ(error_of(text), "");
    Cell c = parse_cell(text, "case.cell", tmpl());
    int nmos_b = 0, pmos_b = 0;
    for (auto& d : c.devices)
        if (d.gate == "B") (d.pmos ? pmos_b : nmos_b) += 1;
    EXPECT_EQ(nmos_b, 0);
    EXPECT_EQ(pmos_b, 1);
}

TEST(CellFile, UnknownKey) {
    std::string e = error_of(std::string(kBase) + "colour = \"red\"\n");
    EXPECT_NE(e.find("case.cell:15: unknown key colour in [[stage]]"), std::string::npos) << e;
}

TEST(CellFile, MissingFile) { EXPECT_THROW(read_cell("no/such.cell", tmpl()), CellError); }

// A state node named like a derived net would give MN_n1.A a drain on its own source.
TEST(CellFile, StateNodeNamedLikeADerivedNet) {
    std::string e;
    try {
        kocgen::test::cell_of("tests/cases/refused/state_named_n1.cell");
    } catch (const CellError& err) {
        e = err.what();
    }
    EXPECT_NE(e.find("state_named_n1.cell:7: stage output \"n1\" has the form of a derived internal net"),
              std::string::npos) << e;
    std::string text = kBase;
    text.replace(text.find("[\"A\", \"B\", \"Y\"]"), 15, "[\"P2\", \"B\", \"Y\"]");
    text.replace(text.find("\"A & B\""), 7, "\"P2 & B\"");
    e = error_of(text);
    EXPECT_NE(e.find("case.cell:2: port \"P2\" has the form of a derived internal net"), std::string::npos) << e;
    // A name that only starts like one loads
    text = kBase;
    for (size_t at = text.find("\"x\""); at != std::string::npos; at = text.find("\"x\"", at)) text.replace(at, 3, "\"n1x\"");
    EXPECT_EQ(error_of(text), "");
}

TEST(CellFile, DrainEqualToSourceRefused) {
    Cell c = kocgen::test::cell_of("cells/C2_1/C2_1.cell");
    EXPECT_NO_THROW(check_terminals(c));
    for (auto& d : c.devices)
        if (d.name == "MN_x.A") d.source = d.drain;
    try {
        check_terminals(c);
        FAIL() << "a device with drain = source passed";
    } catch (const CellError& e) {
        EXPECT_NE(std::string(e.what()).find("cells/C2_1/C2_1.cell:9: device MN_x.A has its drain and source on one net, x"),
                  std::string::npos) << e.what();
    }
    // Case is folded, as LVS folds it
    for (auto& d : c.devices)
        if (d.name == "MN_x.A") d.source = "X";
    EXPECT_THROW(check_terminals(c), CellError);
}

TEST(CellFile, MirrorPullUpChecked) {
    Cell c = kocgen::test::cell_of("cells/C2_1/C2_1.cell");
    EXPECT_NO_THROW(check_duality(c));
    // MP_x.B tied to A: the pull-up conducts at A = 0 alone, where the pull-down needs A = B = 1
    for (auto& d : c.devices)
        if (d.name == "MP_x.B") d.gate = "A";
    try {
        check_duality(c);
        FAIL() << "a broken mirror stage passed";
    } catch (const GraphError& e) {
        EXPECT_NE(std::string(e.what()).find("stage x: pull-up is not the pull-down's mirror"), std::string::npos) << e.what();
    }
}

TEST(CellFile, NamesEqualOnceCaseIsFolded) {
    std::string text = kBase;
    text.replace(text.find("[\"A\", \"B\", \"Y\"]"), 15, "[\"A\", \"a\", \"B\", \"Y\"]");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:2: port \"a\" and \"A\" are one name once case is folded"), std::string::npos) << e;
    text = kBase;
    text.replace(text.find("out = \"x\""), 9, "out = \"y\"");
    text.replace(text.find("pdn = \"x\""), 9, "pdn = \"y\"");
    e = error_of(text);
    EXPECT_NE(e.find("case.cell:4: stage output \"y\" and \"Y\" are one name"), std::string::npos) << e;
}

TEST(CellFile, RailNameInAnyCaseRefused) {
    // A port vdd used as a gate: KLayout's SPICE reader would join it to VDD
    std::string text = kBase;
    text.replace(text.find("[\"A\", \"B\", \"Y\"]"), 15, "[\"vdd\", \"B\", \"Y\"]");
    text.replace(text.find("\"A & B\""), 7, "\"vdd & B\"");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:2: port \"vdd\" is a rail's name"), std::string::npos) << e;
    text = kBase;
    text.replace(text.find("out = \"x\""), 9, "out = \"Vss\"");
    e = error_of(text);
    EXPECT_NE(e.find("case.cell:4: stage output \"Vss\" is a rail's name"), std::string::npos) << e;
}

// Each size at its bound loads; one grid step past it fails with the file, line and value.
TEST(CellFile, SizesAtAndPastTheirBounds) {
    struct Case {
        std::string key, at, past;
        int line;
        std::string why;
    };
    const std::string keeper = "[keeper]\nnode = \"x\"\nfrom = \"Y\"\nwn = 0.15\nwp = 0.15\nl = 0.5\n";
    const std::vector<Case> cases = {
        {"wn = 0.74", "wn = 0.96", "wn = 0.965", 7, "the widest single finger that the NMOS row holds"},
        {"wp = 1.12", "wp = 1.24", "wp = 1.245", 8, "the widest single finger that the PMOS row holds"},
        {"l = 0.5\n", "l = 10.0\n", "l = 10.005\n", 20, "sg13_lv_nmos range"},
    };
    for (auto& k : cases) {
        std::string at = std::string(kBase) + keeper, past = at;
        at.replace(at.find(k.key), k.key.size(), k.at);
        past.replace(past.find(k.key), k.key.size(), k.past);
        EXPECT_EQ(error_of(at), "") << k.at;
        std::string e = error_of(past);
        std::string value = k.past.substr(0, k.past.find('\n'));
        value.insert(0, k.line == 20 ? "keeper " : "");
        EXPECT_NE(e.find("case.cell:" + std::to_string(k.line) + ": " + value + " um is over"), std::string::npos) << e;
        EXPECT_NE(e.find(k.why), std::string::npos) << e;
    }
    // A stage's l has the same bound
    std::string stage_l = kBase;
    stage_l.replace(stage_l.find("wp = 1.12"), 9, "wp = 1.12\nl = 10.005");
    EXPECT_NE(error_of(stage_l).find("case.cell:9: l = 10.005 um is over 10 um"), std::string::npos) << error_of(stage_l);
    // The keeper of the first report: named at once, long before any drawing
    std::string huge = std::string(kBase) + keeper;
    huge.replace(huge.find("l = 0.5\n"), 8, "l = 1e9\n");
    EXPECT_NE(error_of(huge).find("case.cell:20: keeper l = 1e+09 um is over"), std::string::npos) << error_of(huge);
}

// Where the kit's range is tighter than the row, the range bounds the width.
TEST(CellFile, KitRangeBoundsTheWidth) {
    std::string text = kocgen::test::slurp("template/sg13g2.tmpl");
    text.replace(text.find("nmos_w_max = 10.0"), 17, "nmos_w_max = 0.5");
    Template narrow = parse_template(text, "narrow.tmpl");
    std::string at = kBase;
    for (size_t k = at.find("wn = 0.74"); k != std::string::npos; k = at.find("wn = 0.74")) at.replace(k, 9, "wn = 0.5");
    std::string past = at;
    past.replace(past.find("wn = 0.5"), 8, "wn = 0.505");
    EXPECT_NO_THROW(parse_cell(at, "case.cell", narrow));
    try {
        parse_cell(past, "case.cell", narrow);
        FAIL() << "a width past the kit's range loaded";
    } catch (const CellError& e) {
        EXPECT_NE(std::string(e.what()).find("case.cell:7: wn = 0.505 um is over 0.5 um (sg13_lv_nmos range)"),
                  std::string::npos) << e.what();
    }
}

// A pull-up sourced from another stage's output: the mutex's grant takes it from o2.
TEST(CellFile, PullUpSourcedFromANet) {
    Cell c = kocgen::test::cell_of("cells/MUTEX2_1/MUTEX2_1.cell");
    const Device* source = find(c, "MP_G1.o1");
    ASSERT_TRUE(source);
    EXPECT_EQ(source->source, "o2");
    EXPECT_EQ(source->bulk, "VDD");
    EXPECT_NO_THROW(check_duality(c));

    std::string text = kBase;
    text.replace(text.find("pun = \"dual\""), 12, "pun = \"dual\"\npun_source = \"z\"");
    std::string e = error_of(text);
    EXPECT_NE(e.find("case.cell:13: stage Y: pun_source z is not another stage's output"), std::string::npos) << e;
    text = kBase;
    text.replace(text.find("pun = \"mirror\""), 14, "pun = \"mirror\"\npun_source = \"Y\"");
    e = error_of(text);
    EXPECT_NE(e.find("a mirror pull-up takes VDD as its source"), std::string::npos) << e;
}

namespace {

std::string error_of_file(const std::string& rel) {
    try {
        kocgen::test::cell_of(rel);
    } catch (const CellError& e) {
        return e.what();
    }
    return "";
}

std::string with(std::string text, const std::string& from, const std::string& to) {
    text.replace(text.find(from), from.size(), to);
    return text;
}

void expect_refusal(const std::string& text, const std::string& wanted) {
    std::string e = error_of(text);
    EXPECT_NE(e.find(wanted), std::string::npos) << "wanted: " << wanted << "\ngot: " << e;
}

}  // namespace

// Each refused case of tests/cases/refused names its file and line, and reads no further.
TEST(CellFile, RefusedCasesNameTheirLine) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"pun_source_twice", "pun_source_twice.cell:10: stage x: a mirror pull-up takes VDD as its source"},
        {"pun_source_later", "pun_source_later.cell:18: stage G1: pun_source o2 is a later stage"},
        {"feedback_no_stage", "feedback_no_stage.cell:10: stage x: feedback zz is no stage's output"},
        {"probe_series_net", "probe_series_net.cell:4: probe n1 is a net inside a series stack"},
        {"wn_nan", "wn_nan.cell:10: wn = nan is not a number"},
        {"wp_inf", "wp_inf.cell:11: wp = inf is not a finite number"},
        {"parallel_repeat", "parallel_repeat.cell:8: stage x: pdn holds A twice in parallel"},
        {"rlimit_over_z3", "rlimit_over_z3.cell:28: place.rlimit = 9223372036854775807 is over 4294967295"},
        {"long_cell_name", "long_cell_name.cell:2: cell name \"CCCCCCCCCCCCCCCC...\" is 300 characters long, over the 200"},
    };
    for (auto& [name, wanted] : cases) {
        std::string e = error_of_file("tests/cases/refused/" + name + ".cell");
        EXPECT_NE(e.find(wanted), std::string::npos) << name << ": " << e;
    }
}

// Two stages with one pun_source: the first stage's own line is named.
TEST(CellFile, PunSourceNamedOnItsOwnLine) {
    std::string text = with(kBase, "pun = \"dual\"", "pun = \"dual\"\npun_source = \"x\"");
    text = with(text, "pun = \"mirror\"", "pun = \"mirror\"\npun_source = \"x\"");
    expect_refusal(text, "case.cell:7: stage x: pun_source x is not another stage's output");
}

// A pull-up sourced from a later stage is a cycle unless that stage is listed under feedback.
TEST(CellFile, PunSourceFromALaterStage) {
    std::string text = with(kBase, "pun = \"mirror\"", "pun = \"dual\"\npun_source = \"Y\"");
    expect_refusal(text, "case.cell:7: stage x: pun_source Y is a later stage (cycle between stages; list it under feedback");
    std::string listed = kocgen::test::slurp("tests/cases/refused/pun_source_later.cell");
    listed = with(listed, "feedback = [\"G2\"]", "feedback = [\"G2\", \"o2\"]");
    EXPECT_NO_THROW(parse_cell(listed, "listed.cell", tmpl()));
}

TEST(CellFile, FeedbackNamesAStage) {
    expect_refusal(with(kBase, "pun = \"mirror\"", "pun = \"mirror\"\nfeedback = [\n  \"Y\",\n  \"zz\",\n]"),
                   "case.cell:9: stage x: feedback zz is no stage's output");
    expect_refusal(with(kBase, "pun = \"mirror\"", "pun = \"mirror\"\nfeedback = [\"A\"]"),
                   "case.cell:7: stage x: feedback A is no stage's output");
    EXPECT_EQ(error_of(with(kBase, "pun = \"mirror\"", "pun = \"mirror\"\nfeedback = [\"Y\"]")), "");
}

// A probe names an internal stage output; a net inside a series stack, a port or no net at all
// is refused on the probe's own line.
TEST(CellFile, ProbeIsAnInternalStageOutput) {
    const std::string probed =
        with(kBase, "ports = [\"A\", \"B\", \"Y\"]\n", "ports = [\"A\", \"B\", \"Y\"]\nprobes = [\n  \"x\",\n  \"PROBE\",\n]\n");
    EXPECT_EQ(error_of(with(probed, "\"PROBE\"", "\"x\"")), "");
    expect_refusal(with(probed, "\"PROBE\"", "\"n1\""), "case.cell:5: probe n1 is a net inside a series stack");
    expect_refusal(with(probed, "\"PROBE\"", "\"Y\""), "case.cell:5: probe Y is not an internal net of the cell");
    expect_refusal(with(probed, "\"PROBE\"", "\"zz\""), "case.cell:5: probe zz is not an internal net of the cell");
}

TEST(CellFile, SizeThatIsNoNumber) {
    expect_refusal(with(kBase, "wn = 0.74", "wn = nan"), "case.cell:7: wn = nan is not a number");
    expect_refusal(with(kBase, "wp = 1.12", "wp = +inf"), "case.cell:8: wp = inf is not a finite number");
    expect_refusal(with(kBase, "wn = 0.74", "wn = -inf"), "case.cell:7: wn = -inf is not a finite number");
    expect_refusal(with(kBase, "wn = 0.74", "wn = \"0.74\""), "case.cell:7: wn is not a number");
}

// A branch twice in one parallel group is refused; an input repeated in series, or in
// branches that differ, is drawn as before (ACP2_1, the routing set's jog).
TEST(CellFile, BranchRepeatedInParallel) {
    expect_refusal(with(kBase, "\"A & B\"", "\"(A | A) & B\""), "case.cell:5: stage x: pdn holds A twice in parallel");
    expect_refusal(with(kBase, "\"A & B\"", "\"(A & B) | (B & A) | (A & B)\""),
                   "case.cell:5: stage x: pdn holds (A & B) twice in parallel");
    std::string dual_of = with(with(kBase, "\"A & B\"", "\"(A & A) | B\""), "pun = \"mirror\"", "pun = \"dual\"");
    expect_refusal(dual_of, "case.cell:5: stage x: the pull-up (the dual of pdn) holds A twice in parallel");
    std::string stated = with(kBase, "pun = \"mirror\"", "pun = \"A & (B | B)\"");
    expect_refusal(stated, "case.cell:6: stage x: the pull-up (pun) holds B twice in parallel");
    EXPECT_EQ(error_of(with(with(kBase, "\"A & B\"", "\"A & B & A\""), "pun = \"mirror\"", "pun = \"A & (A | B)\"")), "");
    std::string jog = with(kBase, "[\"A\", \"B\", \"Y\"]", "[\"A\", \"B\", \"C\", \"Y\"]");
    EXPECT_EQ(error_of(with(jog, "\"A & B\"", "\"(A & B) | (A & C)\"")), "");
}

// z3 takes an rlimit of 2^32 - 1 at most: one more is refused on its line. The route rlimit
// is split in four tries' shares, so it may be four times that.
TEST(CellFile, RlimitAtAndPastZ3sMost) {
    const std::string at = std::string(kBase) + "[place]\nrlimit = 4294967295\n[route]\nrlimit = 17179869180\n";
    Cell c = parse_cell(at, "case.cell", tmpl());
    EXPECT_EQ(c.rlimit, 4294967295u);
    EXPECT_EQ(c.route_rlimit, 17179869180u);
    expect_refusal(with(at, "rlimit = 4294967295\n[route]", "rlimit = 4294967296\n[route]"),
                   "case.cell:16: place.rlimit = 4294967296 is over 4294967295, the most that z3 takes");
    expect_refusal(at.substr(0, at.rfind("17179869180")) + "17179869181\n",
                   "case.cell:18: route.rlimit = 17179869181 is over 17179869180, four times the most that z3 takes");
    expect_refusal(with(at, "rlimit = 4294967295\n[route]", "rlimit = 9223372036854775808\n[route]"), "case.cell:16:");
}

// A cell name of 200 characters loads; 201 is refused on its line
TEST(CellFile, CellNameAtAndPastItsLimit) {
    const std::string at = with(kBase, "cell = \"T\"", "cell = \"" + std::string(200, 'T') + "\"");
    EXPECT_EQ(error_of(at), "");
    const std::string past = with(kBase, "cell = \"T\"", "cell = \"" + std::string(201, 'T') + "\"");
    expect_refusal(past,
                   "case.cell:1: cell name \"TTTTTTTTTTTTTTTT...\" is 201 characters long, over the 200 that kocgen takes");
}

TEST(CellFile, FolderIsNoCellFile) {
    try {
        read_cell(KOCGEN_SOURCE_DIR "/cells/C2_1", tmpl());
        FAIL() << "a folder was read as a cell file";
    } catch (const CellError& e) {
        EXPECT_NE(std::string(e.what()).find("cells/C2_1: is a folder, not a cell file"), std::string::npos) << e.what();
    }
}

TEST(CellFile, ParallelRepeatInExpressions) {
    EXPECT_EQ(parallel_repeat(parse_expr("(A | A) & B")), "A");
    EXPECT_EQ(parallel_repeat(parse_expr("A & B & A")), "");
    EXPECT_EQ(parallel_repeat(parse_expr("(A & B) | (A & C)")), "");
    EXPECT_EQ(parallel_repeat(parse_expr("C & ((A & B) | (A & B))")), "(A & B)");
    EXPECT_EQ(parallel_repeat(dual(parse_expr("A & A"))), "A");
}
