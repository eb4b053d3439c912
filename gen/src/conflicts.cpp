// ============================================================================
// conflicts.cpp    shorts and spacings between candidate routes
// ============================================================================

#include "vialatch/selection.h"

#include <algorithm>

namespace vialatch {

// ----------------------------------------------------------------------------
// Two candidates
// ----------------------------------------------------------------------------

Clash candidate_clash(const Candidate& a, const Candidate& b, const Spacings& rule) {
    nm reach = rule.reach();
    const Rect& ba = a.bounds;
    Rect near{ba.x1 - reach, ba.y1 - reach, ba.x2 + reach, ba.y2 + reach};
    if (!touches(near, b.bounds)) return Clash::none;
    Clash worst = Clash::none;
    for (const auto& p : a.pieces) {
        Rect around{p.rect.x1 - reach, p.rect.y1 - reach, p.rect.x2 + reach, p.rect.y2 + reach};
        if (!touches(around, b.bounds)) continue;
        for (const auto& q : b.pieces) {
            if (!touches(around, q.rect)) continue;
            Clash c = clash(p, false, q, rule);
            if (c == Clash::short_circuit) return c;
            if (c == Clash::spacing) worst = c;
        }
    }
    return worst;
}

// ----------------------------------------------------------------------------
// All pairs of a pool
// ----------------------------------------------------------------------------

void add_conflicts(const std::vector<Candidate>& candidates, std::size_t first, const Spacings& rule, Conflicts& out) {
    for (std::size_t j = first; j < candidates.size(); ++j)
        for (std::size_t i = 0; i < j; ++i) {
            if (candidates[i].net == candidates[j].net) continue;
            Clash c = candidate_clash(candidates[i], candidates[j], rule);
            if (c == Clash::none) continue;
            out.pairs.push_back({static_cast<int>(i), static_cast<int>(j)});
            ++(c == Clash::short_circuit ? out.shorts : out.spacings);
        }
}

}  // namespace vialatch
