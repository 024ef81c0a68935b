// kocgen: interrupts
#include "flow/interrupt.hpp"

#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstring>
#include <map>
#include <mutex>
#include <string>
#include <thread>

namespace kocgen {
namespace {

volatile std::sig_atomic_t caught = 0;
int wake[2] = {-1, -1};

// The stopping thread outlives main, so the registry is never destroyed
struct Stops {
    std::mutex lock;
    std::map<std::size_t, std::function<void()>> running;
    std::size_t next_key = 0;
};

Stops& stops() {
    static Stops* all = new Stops;
    return *all;
}

extern "C" void on_signal(int signal) {
    if (!caught) caught = signal;
    if (wake[1] >= 0) {
        const char byte = 1;
        [[maybe_unused]] ssize_t written = ::write(wake[1], &byte, 1);
    }
}

// Wait for the first signal, then stop every running solve until the process ends
void stop_solves() {
    char byte;
    while (::read(wake[0], &byte, 1) < 0 && errno == EINTR) {
    }
    for (;;) {
        {
            std::lock_guard<std::mutex> hold(stops().lock);
            for (auto& [key, stop] : stops().running) stop();
        }
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
    }
}

}  // namespace

Interrupted::Interrupted(int signal)
    : std::runtime_error(std::string("interrupted (") + (signal == SIGTERM ? "SIGTERM" : "SIGINT") + ")"),
      signal(signal) {}

void catch_interrupts() {
    if (::pipe(wake) != 0) throw std::runtime_error(std::string("cannot make a pipe for interrupts (") + std::strerror(errno) + ")");
    std::thread(stop_solves).detach();
    struct sigaction action;
    std::memset(&action, 0, sizeof action);
    action.sa_handler = on_signal;
    sigemptyset(&action.sa_mask);
    action.sa_flags = SA_RESTART;
    sigaction(SIGINT, &action, nullptr);
    sigaction(SIGTERM, &action, nullptr);
}

void stop_if_interrupted() {
    if (caught) throw Interrupted(caught);
}

StopOnInterrupt::StopOnInterrupt(std::function<void()> stop) {
    std::lock_guard<std::mutex> hold(stops().lock);
    key = stops().next_key++;
    stops().running.emplace(key, std::move(stop));
}

StopOnInterrupt::~StopOnInterrupt() {
    std::lock_guard<std::mutex> hold(stops().lock);
    stops().running.erase(key);
}

}  // namespace kocgen
