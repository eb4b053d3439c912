// ============================================================================
// spacing.h    conflict clauses, and two shapes at a layer's spacing and one
//              grid step closer
// ============================================================================
#pragma once

#include "vialatch/route_parts.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <string>

namespace testsupport {

// The model holds the clause that forbids items a and b together
inline bool has_clause(const vialatch::RouteModel& model, int a, int b) {
    for (const auto& clause : model.logic.clauses)
        if (clause.size() == 2 && std::find(clause.begin(), clause.end(), vialatch::neg(a)) != clause.end() &&
            std::find(clause.begin(), clause.end(), vialatch::neg(b)) != clause.end())
            return true;
    return false;
}

// The model of two shapes of different nets, the second `gap` from the
// first, in either order; a spacing clause is expected only under `space`,
// and never a short
inline void expect_spacing_limit(const std::function<vialatch::RouteModel(bool swapped, vialatch::nm gap)>& model_at,
                                 vialatch::nm space, vialatch::nm grid, const std::string& what) {
    for (bool swapped : {false, true})
        for (vialatch::nm gap : {space, space - grid}) {
            auto model = model_at(swapped, gap);
            int expected = gap < space ? 1 : 0;
            EXPECT_EQ(model.counts.spacing_clauses, expected) << what << ", gap " << gap << (swapped ? ", swapped" : "");
            EXPECT_EQ(model.counts.short_clauses, 0) << what;
            EXPECT_EQ(has_clause(model, 0, 1), expected == 1) << what << ", gap " << gap;
        }
}

}  // namespace testsupport
