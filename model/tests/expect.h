// ==============================================================================
// expect.h  -  check counting for the model's test programs
// ==============================================================================
#pragma once

#include <cstdio>
#include <string>

namespace {

int failures = 0;
int checks   = 0;

void expect(bool good, const std::string& what) {
    ++checks;
    if (!good) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

// the last line is read by the pytest that runs the program
int summary() {
    std::printf("%d of %d checks failed\n", failures, checks);
    return failures ? 1 : 0;
}

}  // namespace
