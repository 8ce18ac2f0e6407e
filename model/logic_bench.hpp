// ============================================================================
// logic_bench.hpp    self-checking bench of rx_logic around the model
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "parameters.hpp"

namespace rx {

struct CaseResult {
    std::string name;
    std::vector<std::pair<std::string, bool>> checks;
    bool cannot_succeed = false;        // calibration must fail with a flag
    bool flagged = false;               // cal_failed seen

    int failures() const;
};

std::vector<CaseResult> run_logic_bench(const ModelParameters& parameters);

}  // namespace rx
