// kocgen: z3 settings of the placer and the router
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>

#include <z3++.h>

#include "flow/interrupt.hpp"
#include "netlist/cellfile.hpp"

namespace kocgen {

// Fixed seeds and a resource limit (rlimit, a count, never a time) make each answer repeat.
inline void z3_fixed_seeds() {
    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
}

inline z3::params z3_rlimit(z3::context& ctx, uint64_t rlimit) {
    if (rlimit > kRlimitMost)
        throw std::out_of_range("rlimit " + std::to_string(rlimit) + " is over " + std::to_string(kRlimitMost) +
                                ", the most that z3 takes");
    z3::params p(ctx);
    p.set("rlimit", static_cast<unsigned>(rlimit));
    // z3 would take SIGINT itself and end the solve as if at its rlimit: kocgen takes it instead
    p.set("ctrl_c", false);
    return p;
}

// Solve, where an interrupt stops z3 through its context and then the run
template <class Solver>
z3::check_result z3_check(z3::context& ctx, Solver& s) {
    stop_if_interrupted();
    z3::check_result result;
    {
        StopOnInterrupt guard([&ctx] { ctx.interrupt(); });
        result = s.check();
    }
    stop_if_interrupted();
    return result;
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
