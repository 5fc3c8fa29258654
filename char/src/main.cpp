#include "characterise.hpp"
#include "liberty.hpp"
#include "spec.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <thread>

namespace fs = std::filesystem;
using namespace zarth::charlib;

namespace {

int usage()
{
    std::cerr << "usage: zarthchar --corners char/corners.json --cells char/cells.json --lef build/lef/zarth.lef\n"
                 "                 [--config signoff/zarth.toml | --no-extract] [--extracted build/extracted]\n"
                 "                 [--out build] [--jobs N] [--ngspice PATH]\n";
    return 2;
}

// the netlists go where the runs read them, and the logs into the output folder
void extract(const std::string& config, const Library& library, const Settings& settings)
{
    std::string command = "signoff extract " + config + " --to " + settings.extracted + " --out " + settings.out
                          + "/char/extract";
    for (const auto& cell : library.cells)
        command += " " + cell.name;
    if (std::system(command.c_str()) != 0)
        throw CharError("'" + command + "' failed");
}

// no liberty left on failure
void remove_libraries(const std::string& folder)
{
    std::error_code ignored;
    if (!fs::is_directory(folder, ignored))
        return;
    std::vector<fs::path> found;
    for (const auto& entry : fs::directory_iterator(folder, ignored)) {
        const std::string name = entry.path().filename().string();
        const auto ends = [&](const std::string& tail) {
            return name.size() >= tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0;
        };
        if (ends(".lib") || ends(".lib.part"))
            found.push_back(entry.path());
    }
    for (const auto& path : found)
        fs::remove(path, ignored);
}

} // namespace

int main(int argc, char** argv)
{
    std::string corners = "char/corners.json";
    std::string cells = "char/cells.json";
    std::string lef = "build/lef/zarth.lef";
    std::string config = "signoff/zarth.toml";
    bool run_extract = true;
    Settings settings;
    settings.run.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));

    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw CharError(arg + " needs a value");
            return argv[++i];
        };
        try {
            if (arg == "--corners")
                corners = value();
            else if (arg == "--cells")
                cells = value();
            else if (arg == "--lef")
                lef = value();
            else if (arg == "--config")
                config = value();
            else if (arg == "--no-extract")
                run_extract = false;
            else if (arg == "--extracted")
                settings.extracted = value();
            else if (arg == "--out")
                settings.out = value();
            else if (arg == "--jobs")
                settings.run.workers = std::stoi(value());
            else if (arg == "--ngspice")
                settings.run.ngspice = value();
            else
                return usage();
        } catch (const std::exception& error) {
            std::cerr << "zarthchar: " << error.what() << "\n";
            return usage();
        }
    }

    std::vector<std::string> outputs;
    try {
        Library library = read_library(corners, cells);
        for (const auto& corner : library.corners)
            outputs.push_back(settings.out + "/lib/" + liberty_name(library, corner) + ".lib");
        for (const auto& path : outputs)
            fs::remove(path);

        for (auto& cell : library.cells)
            cell.area = read_lef_area(lef, cell.name);
        if (run_extract)
            extract(config, library, settings);

        const auto results = characterise(library, settings);

        fs::create_directories(settings.out + "/lib");
        for (std::size_t k = 0; k < results.size(); ++k) {
            const std::string temporary = outputs[k] + ".part";
            {
                std::ofstream out(temporary);
                out << liberty_text(library, results[k]);
                if (!out)
                    throw CharError(temporary + ": cannot be written");
            }
            fs::rename(temporary, outputs[k]);
        }

        std::ofstream summary(settings.out + "/char/summary.csv");
        summary << "corner,runs,slowest_s,slowest_run\n";
        for (const auto& result : results) {
            summary << result.corner.name << "," << result.runs << "," << result.slowest_seconds << ",\""
                    << result.slowest_label << "\"\n";
            std::cout << "zarthchar: " << result.corner.name << ": " << result.runs << " ngspice runs, slowest "
                      << result.slowest_seconds << " s (" << result.slowest_label << ")\n";
        }
        std::ofstream runs(settings.out + "/char/runs.csv");
        runs << "corner,seconds,run\n";
        for (const auto& result : results)
            for (const auto& [label, seconds] : result.seconds)
                runs << result.corner.name << "," << seconds << ",\"" << label << "\"\n";
        std::ofstream thresholds(settings.out + "/char/thresholds.csv");
        thresholds << "corner,cell,input,output,side,threshold_v\n";
        for (const auto& result : results)
            for (const auto& cell : result.cells)
                for (const auto& found : cell.thresholds)
                    thresholds << result.corner.name << "," << cell.spec.name << "," << found.input << ","
                               << found.output << "," << found.when << "," << found.volts << "\n";
        std::ofstream searches(settings.out + "/char/constraints.csv");
        searches << "corner,cell,kind,stored,retained,data_slew_ns,clock_slew_ns,low_ns,high_ns,steps,result_ns,"
                    "reference_delay_ns\n";
        for (const auto& result : results)
            for (const auto& cell : result.cells)
                for (const auto& found : cell.searches)
                    searches << result.corner.name << "," << cell.spec.name << "," << found.kind << ","
                             << found.value << "," << found.retained << "," << found.data_slew << ","
                             << found.clock_slew << "," << found.low
                             << "," << found.high << "," << found.steps << "," << found.result << ","
                             << found.reference_delay << "\n";
        std::ofstream switches(settings.out + "/char/switches.csv");
        switches << "corner,cell,pin,rise_capacitance_pf,fall_capacitance_pf,off_leakage_pw,on_leakage_pw\n";
        for (const auto& result : results)
            for (const auto& cell : result.cells) {
                if (cell.spec.role != "switch")
                    continue;
                const std::string& pin = cell.spec.power_switch.pin;
                const PinCapacitance& capacitance = cell.capacitance.at(pin);
                switches << result.corner.name << "," << cell.spec.name << "," << pin << "," << capacitance.rise
                         << "," << capacitance.fall << "," << switch_leakage(cell, true) << ","
                         << switch_leakage(cell, false) << "\n";
            }
        for (const auto& path : outputs)
            std::cout << "zarthchar: wrote " << path << "\n";
    } catch (const std::exception& error) {
        remove_libraries(settings.out + "/lib");
        std::cerr << "zarthchar: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
