// ============================================================================
// z3util.h    counted z3 checks with fixed seeds
// ============================================================================
#pragma once

#include "vialatch/common.h"
#include "vialatch/placement.h"

#include <z3++.h>

#include <string>
#include <vector>

namespace vialatch {

void configure(z3::solver& solver, unsigned rlimit, unsigned seed);

// Runs one check; unknown or an exception ends the run with the cell, the
// stage and the count in the message.
z3::check_result counted_check(z3::solver& solver, const std::string& cell, const std::string& stage,
                               unsigned rlimit, std::vector<StageCount>& counts);

// The same, under assumptions whose unsatisfiable core the caller reads
z3::check_result counted_check(z3::solver& solver, const std::string& cell, const std::string& stage,
                               unsigned rlimit, std::vector<StageCount>& counts, const z3::expr_vector& assumptions);

z3::check_result counted_check(z3::optimize& optimizer, const std::string& cell, const std::string& stage,
                               unsigned rlimit, std::vector<StageCount>& counts);

}  // namespace vialatch
