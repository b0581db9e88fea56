// Timing of runs: the one way elapsed wall seconds and the CPU seconds of
// child processes (the ngspice pool) are measured.
#pragma once

#include <chrono>

namespace aproscal {

using SteadyTime = std::chrono::steady_clock::time_point;

// Seconds from `t0` to now on the steady clock.
double secondsSince(SteadyTime t0);

// User plus system CPU seconds of this process's finished children.
double childrenCpuSeconds();

}  // namespace aproscal
