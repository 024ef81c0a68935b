// Devices from the cell's stages: the pull-down as written, the pull-up as derived (dual or
// mirror) or stated, and the keeper as a weak inverter.
#include <map>

#include "netlist/cellfile.hpp"

namespace kocgen {
namespace {

struct Builder {
    const Cell& cell;
    std::vector<Device> out;
    std::map<std::string, int> count;  // column key -> uses
    int n_internal = 0, p_internal = 0;

    std::string column(const std::string& stage, const std::string& gate) {
        std::string key = stage + "." + gate;
        int k = ++count[key];
        return k == 1 ? key : key + "#" + std::to_string(k);
    }

    // Draw network e between `top` (the output side, drain) and `bottom` (the rail side).
    void network(const ExprPtr& e, const std::string& top, const std::string& bottom, bool pmos,
                 const Stage& s) {
        if (e->kind == Expr::Leaf) {
            Device d;
            d.column = column(s.out, e->name);
            d.name = std::string(pmos ? "MP_" : "MN_") + d.column;
            d.pmos = pmos;
            d.drain = top;
            d.gate = e->name;
            d.source = bottom;
            d.bulk = pmos ? "VDD" : "VSS";
            d.w = pmos ? s.wp : s.wn;
            d.l = s.l;
            out.push_back(d);
            return;
        }
        if (e->kind == Expr::Parallel) {
            for (auto& p : e->parts) network(p, top, bottom, pmos, s);
            return;
        }
        // Series: the first part sits at the output side.
        std::string from = top;
        for (size_t k = 0; k < e->parts.size(); ++k) {
            std::string to = bottom;
            if (k + 1 < e->parts.size())
                to = pmos ? "p" + std::to_string(++p_internal) : "n" + std::to_string(++n_internal);
            network(e->parts[k], from, to, pmos, s);
            from = to;
        }
    }
};

}  // namespace

std::vector<Device> derive_devices(const Cell& cell) {
    Builder b{cell, {}, {}};
    for (auto& s : cell.stages) {
        b.network(s.pdn, s.out, "VSS", false, s);
        // Column keys pair each pull-up device with the pull-down device of the same gate.
        std::map<std::string, int> saved = b.count;
        for (auto& [k, v] : b.count)
            if (k.rfind(s.out + ".", 0) == 0) v = 0;
        b.network(s.pun, s.out, s.pun_source, true, s);
        for (auto& [k, v] : saved) b.count[k] = std::max(b.count[k], v);
    }
    if (cell.keeper.present) {
        const Keeper& k = cell.keeper;
        Device n{"MN_keeper", "keeper", false, k.node, k.from, "VSS", "VSS", k.wn, k.l};
        Device p{"MP_keeper", "keeper", true, k.node, k.from, "VDD", "VDD", k.wp, k.l};
        b.out.push_back(n);
        b.out.push_back(p);
    }
    return b.out;
}

}  // namespace kocgen
