#include "place/standin.hpp"

#include <map>
#include <set>
#include <sstream>

namespace kocgen {
namespace {

void orient(const Cell& cell, std::vector<Slot*>& row, const char* which) {
    for (size_t i = 0; i < row.size(); ++i) {
        Slot& s = *row[i];
        const Device& d = *s.dev;
        auto set = [&](bool flip) {
            s.flipped = flip;
            s.left = flip ? d.drain : d.source;
            s.right = flip ? d.source : d.drain;
        };
        if (i == 0) {
            if (row.size() == 1) {
                set(false);
                continue;
            }
            const Device& nx = *row[1]->dev;
            auto touches = [&](const std::string& net) { return net == nx.drain || net == nx.source; };
            if (touches(d.drain))
                set(false);  // drain on the right, facing the next device
            else if (touches(d.source))
                set(true);
            else
                throw PlaceError(cell.file + ": stand-in placement of " + cell.name + ": " + which +
                                 " devices " + d.name + " and " + nx.name +
                                 " share no net; a diffusion break needs the z3 placer");
            continue;
        }
        const std::string& prev = row[i - 1]->right;
        if (d.source == prev)
            set(false);
        else if (d.drain == prev)
            set(true);
        else
            throw PlaceError(cell.file + ": stand-in placement of " + cell.name + ": " + which +
                             " device " + d.name + " does not share net " + prev +
                             " with its left neighbour; a diffusion break needs the z3 placer");
    }
}

std::vector<Region> regions(const Cell& cell, const std::vector<Slot*>& row,
                            const std::vector<Slot*>& other) {
    // A shared region needs a contact when its net leaves the row (rail, port, a gate, the
    // other row) or recurs in the row.
    std::map<std::string, int> seen;  // net -> number of regions in this row
    for (size_t i = 0; i <= row.size(); ++i) {
        std::string net = i < row.size() ? row[i]->left : row.back()->right;
        ++seen[net];
    }
    std::set<std::string> leaves{"VDD", "VSS"};
    for (auto& p : cell.ports) leaves.insert(p);
    for (auto& d : cell.devices) leaves.insert(d.gate);
    for (auto* s : other) {
        leaves.insert(s->dev->drain);
        leaves.insert(s->dev->source);
    }
    std::vector<Region> out;
    for (size_t i = 0; i <= row.size(); ++i) {
        Region r;
        r.net = i < row.size() ? row[i]->left : row.back()->right;
        r.end = i == 0 || i == row.size();
        r.contacted = r.end || leaves.count(r.net) || seen[r.net] > 1;
        out.push_back(r);
    }
    return out;
}

}  // namespace

Placement place_standin(const Cell& cell) {
    Placement p;
    p.method = "stand-in: the cell file's [place] order, flips chosen left to right";
    if (cell.order.empty())
        throw PlaceError(cell.file + ": " + cell.name + " has no [place] order (the stand-in placer needs one)");
    std::set<std::string> used;
    for (auto& key : cell.order) {
        if (!used.insert(key).second) throw PlaceError(cell.file + ": column " + key + " is listed twice in [place] order");
        Column c;
        c.key = key;
        for (auto& d : cell.devices) {
            if (d.column != key) continue;
            Slot& s = d.pmos ? c.p : c.n;
            if (s.dev) throw PlaceError(cell.file + ": column " + key + " holds two " + (d.pmos ? "PMOS" : "NMOS") + " devices");
            s.dev = &d;
        }
        if (!c.n.dev || !c.p.dev)
            throw PlaceError(cell.file + ": column " + key +
                             (c.n.dev || c.p.dev ? " has a device in one row only; the stand-in placer needs both"
                                                 : " names no device of " + cell.name));
        if (c.n.dev->gate != c.p.dev->gate)
            throw PlaceError(cell.file + ": column " + key + " joins two gate nets");
        if (c.n.dev->l != c.p.dev->l)
            throw PlaceError(cell.file + ": column " + key + " has two channel lengths");
        c.gate = c.n.dev->gate;
        c.l = c.n.dev->l;
        p.cols.push_back(c);
    }
    for (auto& d : cell.devices)
        if (!used.count(d.column)) throw PlaceError(cell.file + ": device " + d.name + " is in no column of [place] order");
    std::vector<Slot*> nrow, prow;
    for (auto& c : p.cols) {
        nrow.push_back(&c.n);
        prow.push_back(&c.p);
    }
    orient(cell, nrow, "NMOS");
    orient(cell, prow, "PMOS");
    p.nreg = regions(cell, nrow, prow);
    p.preg = regions(cell, prow, nrow);
    return p;
}

std::string placement_report(const Cell& cell, const Placement& p) {
    std::ostringstream o;
    o << "cell = " << cell.name << "\n";
    o << "method = " << p.method << "\n";
    o << "columns =";
    for (auto& c : p.cols) o << " " << c.key;
    o << "\n";
    auto row = [&](const char* name, bool pmos, const std::vector<Region>& reg) {
        o << name << " =";
        for (size_t i = 0; i < p.cols.size(); ++i) {
            const Slot& s = pmos ? p.cols[i].p : p.cols[i].n;
            o << " " << s.dev->name << (s.flipped ? "(flipped)" : "");
        }
        o << "\n" << name << "_regions =";
        for (auto& r : reg) o << " " << r.net << (r.contacted ? ":contacted" : ":shared");
        o << "\n";
    };
    row("nmos", false, p.nreg);
    row("pmos", true, p.preg);
    o << "breaks = " << p.breaks << "\n";
    o << "minimal = not proved (stand-in placement; the z3 placer proves it)\n";
    return o.str();
}

}  // namespace kocgen
