// ============================================================================
// run_tests.cpp    runs every registered test and prints the tally
// ============================================================================
#include <iostream>

#include "check.hpp"

int main() {
    int passed = 0, failed = 0;
    for (const auto& test : check::registry()) {
        try {
            test.body();
            ++passed;
            std::cout << "pass  " << test.name << "\n";
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL  " << test.name << ": " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
