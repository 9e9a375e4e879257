// ==============================================================================
// main.cpp  -  incleva_model command line
// ==============================================================================
#include <ctime>
#include <exception>
#include <iostream>
#include <string>

#include "logic_cases.h"
#include "train.h"
#include "transistor_lane.h"
#include "verilated_logic.h"

namespace {

int usage() {
    std::cerr << "usage: incleva_model train PARAMS\n"
                 "       incleva_model lane PARAMS PATTERN OUT\n"
                 "       incleva_model case CASEFILE\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3)
        return usage();
    std::string  mode    = argv[1];
    LogicFactory factory = [] { return std::make_unique<VerilatedLogic>(); };
    Report       report;
    try {
        if (mode == "case" && argc == 3) {
            int failed = run_case(CaseFile::read(argv[2]), factory, report);
            report.figure("cpu_seconds_model", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
            report.print(std::cout);
            return failed == 0 ? 0 : 1;
        }
        Params p = read_params(argv[2]);
        if (mode == "train" && argc == 3)
            train(p, factory, report);
        else if (mode == "lane" && argc == 5)
            transistor_lane(p, factory, argv[3], argv[4], report);
        else
            return usage();
    } catch (const std::exception& error) {
        report.print(std::cout);
        std::cerr << "incleva_model: " << error.what() << "\n";
        return 1;
    }
    report.figure("cpu_seconds_model", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    report.print(std::cout);
    return 0;
}
