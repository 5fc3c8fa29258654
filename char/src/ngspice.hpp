#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace zarth::charlib {

struct Outcome {
    bool ok = false;
    std::string error;
    std::map<std::string, double> values;
    double seconds = 0;
};

struct Job {
    std::string label;
    std::string folder;
    std::string deck;
    std::vector<std::string> measures;

    // a job that waits for an earlier one writes its deck from that one's outcome
    std::size_t after = static_cast<std::size_t>(-1);
    std::function<std::string(const Outcome&)> prepare;

    // throws CharError where a finished run gave values that cannot be used
    std::function<void(const Outcome&)> verify;
};

struct RunOptions {
    std::string ngspice = "ngspice";
    int workers = 1;
};

std::string spiceinit_text();

// results are printed by the decks as "zc NAME VALUE", one line each
Outcome read_log(const std::string& log, int status, const std::vector<std::string>& measures);

std::vector<Outcome> run_jobs(const std::vector<Job>& jobs, const RunOptions& options);

} // namespace zarth::charlib
