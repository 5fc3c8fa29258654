#include "ngspice.hpp"

#include "spec.hpp"

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace zarth::charlib {

namespace fs = std::filesystem;

std::string spiceinit_text()
{
    const std::string kit = expand_env("$PDK_ROOT") + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    std::string text = "set num_threads=1\n";
    for (const char* model : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"})
        text += "osdi '" + kit + model + "'\n";
    return text;
}

Outcome read_log(const std::string& log, int status, const std::vector<std::string>& measures)
{
    Outcome outcome;
    std::ifstream in(log);
    if (!in) {
        outcome.error = "no log " + log;
        return outcome;
    }

    const std::regex failed("^\\s*meas\\S*\\s+\\S+\\s+(\\S+)\\s.*failed!");
    std::string line;
    std::string first_error;
    std::string failed_measure;
    std::map<std::string, std::string> printed;
    while (std::getline(in, line)) {
        std::smatch match;
        if (failed_measure.empty() && std::regex_search(line, match, failed))
            failed_measure = match[1];
        if (first_error.empty() && line.rfind("Error", 0) == 0)
            first_error = line;
        if (line.rfind("zc ", 0) != 0)
            continue;
        std::stringstream words(line.substr(3));
        std::string name, value, extra;
        words >> name >> value >> extra;
        if (name.empty() || !extra.empty()) {
            outcome.error = "unparsed result line '" + line + "'";
            return outcome;
        }
        printed[name] = value;
    }

    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        outcome.error = "ngspice failed (" + std::string(WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status))
                                                                          : "signal")
                        + ")" + (first_error.empty() ? "" : ": " + first_error);
        return outcome;
    }
    if (!failed_measure.empty()) {
        outcome.error = "measure " + failed_measure + " did not trigger";
        return outcome;
    }
    if (!first_error.empty()) {
        outcome.error = "ngspice: " + first_error;
        return outcome;
    }
    for (const auto& name : measures) {
        const auto found = printed.find(name);
        if (found == printed.end() || found->second.empty()) {
            outcome.error = "measure " + name + " gave no value";
            return outcome;
        }
        char* end = nullptr;
        const double value = std::strtod(found->second.c_str(), &end);
        if (end == found->second.c_str() || *end) {
            outcome.error = "measure " + name + " printed '" + found->second + "'";
            return outcome;
        }
        outcome.values[name] = value;
    }
    outcome.ok = true;
    return outcome;
}

std::vector<Outcome> run_jobs(const std::vector<Job>& jobs, const RunOptions& options)
{
    using Clock = std::chrono::steady_clock;
    constexpr std::size_t none = static_cast<std::size_t>(-1);
    for (std::size_t k = 0; k < jobs.size(); ++k)
        if (jobs[k].after != none && (jobs[k].after >= k || !jobs[k].prepare))
            throw CharError(jobs[k].label + ": a job can wait only for an earlier one, and needs a prepare step");

    std::vector<Outcome> outcomes(jobs.size());
    std::vector<bool> started(jobs.size(), false);
    std::vector<bool> finished(jobs.size(), false);
    std::map<pid_t, std::pair<std::size_t, Clock::time_point>> running;
    const std::string init = spiceinit_text();
    std::string program = options.ngspice;
    if (program.find('/') != std::string::npos)
        program = fs::absolute(program).string();
    std::size_t first_waiting = 0;
    bool failed = false;

    // the first job that can start, in job order
    auto ready = [&]() -> std::size_t {
        while (first_waiting < jobs.size() && started[first_waiting])
            ++first_waiting;
        for (std::size_t k = first_waiting; k < jobs.size(); ++k)
            if (!started[k] && (jobs[k].after == none || finished[jobs[k].after]))
                return k;
        return none;
    };

    // after a failure no run is started, and the ones under way finish
    while (!failed || !running.empty()) {
        while (!failed && static_cast<int>(running.size()) < std::max(1, options.workers)) {
            const std::size_t index = ready();
            if (index == none)
                break;
            const Job& job = jobs[index];
            started[index] = true;
            std::string deck = job.deck;
            if (job.after != none) {
                try {
                    deck = job.prepare(outcomes[job.after]);
                } catch (const CharError& error) {
                    outcomes[index].error = error.what();
                    finished[index] = true;
                    failed = true;
                    break;
                }
            }
            fs::remove_all(job.folder);
            fs::create_directories(job.folder);
            std::ofstream(job.folder + "/.spiceinit") << init;
            std::ofstream(job.folder + "/run.sp") << deck;

            const pid_t pid = fork();
            if (pid < 0)
                throw CharError(job.label + ": cannot start ngspice");
            if (pid == 0) {
                if (chdir(job.folder.c_str()) != 0)
                    _exit(126);
                const int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
                if (log < 0)
                    _exit(126);
                dup2(log, 1);
                dup2(log, 2);
                execlp(program.c_str(), program.c_str(), "-b", "run.sp", static_cast<char*>(nullptr));
                _exit(127);
            }
            running[pid] = {index, Clock::now()};
        }
        if (running.empty())
            break;

        int status = 0;
        const pid_t done = waitpid(-1, &status, 0);
        if (done < 0)
            throw CharError("lost track of the ngspice runs");
        const auto found = running.find(done);
        if (found == running.end())
            continue;
        const auto [index, start] = found->second;
        running.erase(found);
        Outcome outcome = read_log(jobs[index].folder + "/run.log", status, jobs[index].measures);
        if (WIFEXITED(status) && WEXITSTATUS(status) == 127)
            outcome = {false, "ngspice could not be started as '" + options.ngspice + "'", {}, 0};
        if (outcome.ok && jobs[index].verify) {
            try {
                jobs[index].verify(outcome);
            } catch (const CharError& error) {
                outcome.ok = false;
                outcome.error = error.what();
            }
        }
        outcome.seconds = std::chrono::duration<double>(Clock::now() - start).count();
        failed = failed || !outcome.ok;
        outcomes[index] = outcome;
        finished[index] = true;
    }
    return outcomes;
}

} // namespace zarth::charlib
