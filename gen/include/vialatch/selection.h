// ============================================================================
// selection.h    conflicts between candidates and their selection in z3
// ============================================================================
#pragma once

#include "vialatch/candidates.h"
#include "vialatch/placement.h"

#include <string>
#include <utility>
#include <vector>

namespace vialatch {

// ----------------------------------------------------------------------------
// Conflicts
// ----------------------------------------------------------------------------

struct Conflicts {
    std::vector<std::pair<int, int>> pairs;  // candidates of different nets
    int shorts = 0, spacings = 0;
};

// Worst clash between two candidates of different nets: a short where any
// two of their shapes touch, else a spacing conflict where any two lie
// closer than their rule
Clash candidate_clash(const Candidate& a, const Candidate& b, const Spacings& rule);

// Conflicts of the candidates from `first` on with every candidate before
// them and with each other
void add_conflicts(const std::vector<Candidate>& candidates, std::size_t first, const Spacings& rule, Conflicts& out);

// ----------------------------------------------------------------------------
// Selection
// ----------------------------------------------------------------------------

struct Selection {
    bool routed = false;
    std::vector<int> chosen;        // one candidate for each net, -1 where none
    std::vector<std::string> core;  // nets of the unsatisfiable core
    nm length = 0;
    bool proved = false;            // the length is least over the candidates
    std::string proof;
};

// One candidate for each net and no conflicting pair; on success the wire
// length is minimised and proved by an unsatisfiable check one below,
// under a count of its own
Selection select_routes(const std::vector<std::string>& nets, const std::vector<Candidate>& candidates,
                        const Conflicts& conflicts, const Template& tp, const std::string& cell, const std::string& stage,
                        std::vector<StageCount>& counts);

// The most nets routed together; the others are left at -1
Selection relaxed_selection(const std::vector<std::string>& nets, const std::vector<Candidate>& candidates,
                            const Conflicts& conflicts, const Template& tp, const std::string& cell,
                            const std::string& stage, std::vector<StageCount>& counts);

}  // namespace vialatch
