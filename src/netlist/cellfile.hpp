// kocgen: the cell file (cells/NAME/NAME.cell, TOML) and the devices derived from it.
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist/expr.hpp"
#include "template/template.hpp"

namespace kocgen {

// The longest cell name: it names the output files, and a file name takes 255 bytes at most.
constexpr size_t kCellNameMost = 200;

// The largest rlimit that z3 takes (an unsigned 32-bit count).
constexpr uint64_t kRlimitMost = 4294967295u;
// The [route] rlimit bounds the whole retry loop, and each try is given this share of it.
constexpr uint64_t kTryShare = 4;

// Every refusal names the file, the line and the cause.
struct CellError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Stage {
    std::string out;
    ExprPtr pdn;
    std::string pun_mode;  // "dual", "mirror" or "explicit"
    ExprPtr pun;           // the pull-up as drawn (derived for dual and mirror)
    int64_t wn = 0, wp = 0, l = 0;  // nm
    std::vector<std::string> feedback;  // inputs taken from later stages on purpose
    std::string pun_source = "VDD";     // the pull-up's far end: VDD, or a stage's output
    int line = 0;
};

struct Keeper {
    bool present = false;
    std::string node, from;
    int64_t wn = 0, wp = 0, l = 0;
    int line = 0;
};

struct Device {
    std::string name;    // e.g. "MN_x_A"
    std::string column;  // the column key: "x.A", "keeper", or a [[device]] name
    bool pmos = false;
    std::string drain, gate, source, bulk;
    int64_t w = 0, l = 0;  // nm
};

struct Cell {
    std::string file;
    std::string name;
    std::vector<std::string> ports;    // signal ports, as written
    std::vector<std::string> inputs;   // ports that no stage drives
    std::vector<std::string> outputs;  // ports that a stage drives
    std::vector<Stage> stages;
    Keeper keeper;
    std::vector<Device> devices;       // derived, in a fixed order
    uint64_t rlimit = 0;               // [place] rlimit: z3's resource limit for placement
    uint64_t route_rlimit = 0;         // [route] rlimit: the same for routing, each step
    std::vector<std::string> probes;   // internal nets that benches probe (labelled)
};

Cell read_cell(const std::string& path, const Template& t);

// Refuses, with the file and the line, any device whose drain and source are one net.
void check_terminals(const Cell& cell);

Cell parse_cell(const std::string& text, const std::string& source_name, const Template& t);

}  // namespace kocgen
