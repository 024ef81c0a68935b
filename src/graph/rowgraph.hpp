// kocgen: graph checks with Boost.Graph.
//   - each row's diffusion multigraph (nets as vertices, devices as edges): components,
//     odd-degree nets, and so the least number of diffusion breaks (Euler trails);
//   - a `dual` pull-up conducts exactly when its pull-down does not, for every input, and a
//     `mirror` pull-up at the inverted inputs exactly when its pull-down does;
//   - every net is connected: two terminals at least, and a channel path to a rail.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist/cellfile.hpp"

namespace kocgen {

struct GraphError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct RowGraph {
    int nets = 0;         // vertices with at least one device
    int devices = 0;      // edges
    int components = 0;   // connected components with an edge
    int odd = 0;          // nets of odd degree
    int least_breaks = 0; // sum over components of max(1, odd/2), less one
};

RowGraph row_graph(const std::vector<Device>& devices, bool pmos);

// Throws GraphError naming the stage and the input vector where a dual pull-up and its
// pull-down both conduct or neither does, or where a mirror pull-up at the inverted vector
// differs from its pull-down.
void check_duality(const Cell& cell);

// Throws GraphError naming the net that has one terminal, or no channel path to a rail.
void check_connected(const Cell& cell);

}  // namespace kocgen
