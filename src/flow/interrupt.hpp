// kocgen: interrupts
#pragma once
#include <cstddef>
#include <functional>
#include <stdexcept>

namespace kocgen {

struct Interrupted : std::runtime_error {
    explicit Interrupted(int signal);
    int signal;
};

// Takes SIGINT and SIGTERM. The handler only notes the signal and wakes a thread that stops
// the running solves, so the run stops at the next z3 answer or before the next write, and a
// cell's earlier outputs are never half replaced.
void catch_interrupts();

// Throws Interrupted once a signal has come.
void stop_if_interrupted();

// While it lives, a signal calls `stop` from another thread, again every 50 ms until the
// guard ends, so that a stop that comes just before the solve starts is not lost.
class StopOnInterrupt {
public:
    explicit StopOnInterrupt(std::function<void()> stop);
    ~StopOnInterrupt();
    StopOnInterrupt(const StopOnInterrupt&) = delete;
    StopOnInterrupt& operator=(const StopOnInterrupt&) = delete;

private:
    std::size_t key;
};

}  // namespace kocgen
