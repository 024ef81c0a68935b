#include "graph/rowgraph.hpp"

#include <algorithm>
#include <map>
#include <set>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>

namespace kocgen {
namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;

struct Indexed {
    std::map<std::string, int> id;
    int of(const std::string& net) {
        auto it = id.find(net);
        if (it != id.end()) return it->second;
        int k = static_cast<int>(id.size());
        id[net] = k;
        return k;
    }
};

// Is `a` joined to `b` through the devices for which on(d) holds (drain-source edges)?
template <class On>
bool conducts(const std::vector<const Device*>& devs, const std::string& a, const std::string& b, On on) {
    Indexed ix;
    ix.of(a);
    ix.of(b);
    for (auto* d : devs) {
        ix.of(d->drain);
        ix.of(d->source);
    }
    Graph g(ix.id.size());
    for (auto* d : devs)
        if (on(*d)) boost::add_edge(ix.of(d->drain), ix.of(d->source), g);
    std::vector<int> comp(boost::num_vertices(g));
    boost::connected_components(g, comp.data());
    return comp[ix.of(a)] == comp[ix.of(b)];
}

}  // namespace

RowGraph row_graph(const std::vector<Device>& devices, bool pmos) {
    Indexed ix;
    std::vector<std::pair<int, int>> edges;
    for (auto& d : devices)
        if (d.pmos == pmos) edges.push_back({ix.of(d.drain), ix.of(d.source)});
    RowGraph r;
    r.nets = static_cast<int>(ix.id.size());
    r.devices = static_cast<int>(edges.size());
    if (edges.empty()) return r;
    Graph g(ix.id.size());
    std::vector<int> degree(ix.id.size(), 0);
    for (auto& [u, v] : edges) {
        boost::add_edge(u, v, g);
        ++degree[u];
        ++degree[v];
    }
    std::vector<int> comp(boost::num_vertices(g));
    r.components = static_cast<int>(boost::connected_components(g, comp.data()));
    std::vector<int> odd_in(r.components, 0);
    for (size_t v = 0; v < degree.size(); ++v)
        if (degree[v] % 2) {
            ++r.odd;
            ++odd_in[comp[v]];
        }
    int trails = 0;
    for (int c = 0; c < r.components; ++c) trails += std::max(1, odd_in[c] / 2);
    r.least_breaks = trails - 1;
    return r;
}

void check_duality(const Cell& cell) {
    for (auto& s : cell.stages) {
        const bool mirror = s.pun_mode == "mirror";
        if (s.pun_mode != "dual" && !mirror) continue;
        std::vector<const Device*> n, p;
        for (auto& d : cell.devices)
            if (d.column.rfind(s.out + ".", 0) == 0) (d.pmos ? p : n).push_back(&d);
        std::vector<std::string> inputs = gate_names(s.pdn);
        if (inputs.size() > 16) throw GraphError(cell.file + ": stage " + s.out + ": more than 16 inputs to check");
        for (unsigned v = 0; v < (1u << inputs.size()); ++v) {
            auto high = [&](const std::string& g) {
                auto it = std::find(inputs.begin(), inputs.end(), g);
                return it != inputs.end() && ((v >> (it - inputs.begin())) & 1u) != 0;
            };
            bool down = conducts(n, s.out, "VSS", [&](const Device& d) { return high(d.gate); });
            bool up = conducts(p, s.out, s.pun_source, [&](const Device& d) { return !high(d.gate); });
            // A mirror pull-up conducts at the inverted vector exactly where the pull-down conducts.
            bool up_inverted = conducts(p, s.out, "VDD", [&](const Device& d) { return high(d.gate); });
            if ((!mirror && down != up) || (mirror && down == up_inverted)) continue;
            std::string vec;
            for (size_t k = 0; k < inputs.size(); ++k) vec += inputs[k] + "=" + (high(inputs[k]) ? "1 " : "0 ");
            if (mirror)
                throw GraphError(cell.file + ": stage " + s.out + ": pull-up is not the pull-down's mirror: the pull-down " +
                                 (down ? "conducts" : "is off") + " at " + vec + "and the pull-up " +
                                 (up_inverted ? "conducts" : "is off") + " at its inverse");
            throw GraphError(cell.file + ": stage " + s.out + ": pull-up is not the pull-down's dual: " +
                             (down ? "both conduct" : "neither conducts") + " at " + vec);
        }
    }
}

void check_connected(const Cell& cell) {
    std::map<std::string, int> terminals;
    for (auto& d : cell.devices) {
        ++terminals[d.drain];
        ++terminals[d.source];
        ++terminals[d.gate];
    }
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    for (auto& [net, count] : terminals)
        if (count < 2 && !ports.count(net) && net != "VDD" && net != "VSS")
            throw GraphError(cell.file + ": net " + net + " has only one terminal");
    // Every diffusion net reaches a rail through channels.
    Indexed ix;
    ix.of("VDD");
    ix.of("VSS");
    for (auto& d : cell.devices) {
        ix.of(d.drain);
        ix.of(d.source);
    }
    Graph g(ix.id.size());
    for (auto& d : cell.devices) boost::add_edge(ix.of(d.drain), ix.of(d.source), g);
    std::vector<int> comp(boost::num_vertices(g));
    boost::connected_components(g, comp.data());
    for (auto& [net, k] : ix.id)
        if (comp[k] != comp[ix.of("VDD")] && comp[k] != comp[ix.of("VSS")])
            throw GraphError(cell.file + ": net " + net + " has no channel path to VDD or VSS");
}

}  // namespace kocgen
