// ============================================================================
// z3util.cpp    counted z3 checks with fixed seeds
// ============================================================================

#include "vialatch/z3util.h"

namespace vialatch {

void configure(z3::solver& solver, unsigned rlimit, unsigned seed) {
    // Global seeds reach the optimiser's inner solvers too
    z3::set_param("smt.random_seed", static_cast<int>(seed));
    z3::set_param("sat.random_seed", static_cast<int>(seed));
    z3::params p(solver.ctx());
    p.set("rlimit", rlimit);
    p.set("random_seed", seed);
    solver.set(p);
}

static unsigned long long rlimit_count(const z3::stats& st) {
    for (unsigned i = 0; i < st.size(); ++i)
        if (st.key(i) == "rlimit count")
            return st.is_uint(i) ? st.uint_value(i) : static_cast<unsigned long long>(st.double_value(i));
    return 0;
}

static std::string reason(z3::solver& solver) { return solver.reason_unknown(); }
static std::string reason(z3::optimize& optimizer) {
    return Z3_optimize_get_reason_unknown(optimizer.ctx(), optimizer);
}

// Solver and optimiser alike: check, record, and end the run on unknown
template <typename Checker, typename Check>
static z3::check_result checked(Checker& checker, const std::string& cell, const std::string& stage,
                                unsigned rlimit, std::vector<StageCount>& counts, Check check) {
    // The statistic adds up over a solver's checks; the limit holds per check
    unsigned long long before = 0;
    try {
        before = rlimit_count(checker.statistics());
    } catch (const z3::exception&) {
        before = 0;
    }
    z3::check_result result;
    try {
        result = check();
    } catch (const z3::exception& e) {
        throw Error(cell + ": z3 failed in stage " + stage + " (rlimit " + std::to_string(rlimit) + "): " + e.msg());
    }
    unsigned long long total = rlimit_count(checker.statistics());
    unsigned long long used = total > before ? total - before : 0;
    std::string word = result == z3::sat ? "sat" : result == z3::unsat ? "unsat" : "unknown";
    counts.push_back({stage, word, used});
    if (result == z3::unknown)
        throw OutOfCount(cell + ": z3 gave no answer in stage " + stage + " within rlimit " + std::to_string(rlimit) +
                    " (count " + std::to_string(used) + ", reason: " + reason(checker) + ")");
    return result;
}

z3::check_result counted_check(z3::solver& solver, const std::string& cell, const std::string& stage,
                               unsigned rlimit, std::vector<StageCount>& counts) {
    return checked(solver, cell, stage, rlimit, counts, [&] { return solver.check(); });
}

z3::check_result counted_check(z3::solver& solver, const std::string& cell, const std::string& stage,
                               unsigned rlimit, std::vector<StageCount>& counts, const z3::expr_vector& assumptions) {
    z3::expr_vector copy = assumptions;
    return checked(solver, cell, stage, rlimit, counts, [&] { return solver.check(copy); });
}

z3::check_result counted_check(z3::optimize& optimizer, const std::string& cell, const std::string& stage,
                               unsigned rlimit, std::vector<StageCount>& counts) {
    return checked(optimizer, cell, stage, rlimit, counts, [&] { return optimizer.check(); });
}

}  // namespace vialatch
