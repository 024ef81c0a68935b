// kocgen: what the placer and the router set alike on z3: fixed seeds, and a resource limit
// (rlimit, a count, never a time), so that each answer repeats.
#pragma once
#include <algorithm>
#include <cstdint>

#include <z3++.h>

namespace kocgen {

inline void z3_fixed_seeds() {
    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
}

inline z3::params z3_rlimit(z3::context& ctx, uint64_t rlimit) {
    z3::params p(ctx);
    p.set("rlimit", static_cast<unsigned>(std::min<uint64_t>(rlimit, 0xffffffffu)));
    return p;
}

// The resource count a solver has used so far.
template <class Solver>
uint64_t z3_rlimit_used(Solver& s) {
    z3::stats st = s.statistics();
    for (unsigned k = 0; k < st.size(); ++k)
        if (st.key(k) == "rlimit count") return st.uint_value(k);
    return 0;
}

}  // namespace kocgen
