// ============================================================================
// selection.cpp    z3 choice of one candidate for each net
// ============================================================================

#include "vialatch/selection.h"
#include "vialatch/z3util.h"

#include <algorithm>
#include <map>

namespace vialatch {

namespace {

// One Boolean for each candidate, at most one for each net, one clause for
// each conflicting pair; `members` gives each net's candidates
struct Model {
    z3::context ctx;
    z3::solver solver;
    std::vector<z3::expr> chosen;
    std::vector<std::vector<int>> members;

    Model(const std::vector<std::string>& nets, const std::vector<Candidate>& candidates, const Conflicts& conflicts,
          unsigned rlimit, unsigned seed)
        : solver(ctx, "QF_FD") {
        configure(solver, rlimit, seed);
        z3::params minimal(ctx);
        minimal.set("core.minimize", true);
        solver.set(minimal);
        std::map<std::string, int> index;
        for (std::size_t k = 0; k < nets.size(); ++k) index[nets[k]] = static_cast<int>(k);
        members.resize(nets.size());
        for (std::size_t i = 0; i < candidates.size(); ++i) {
            chosen.push_back(ctx.bool_const(("c" + std::to_string(i)).c_str()));
            auto it = index.find(candidates[i].net);
            if (it != index.end()) members[it->second].push_back(static_cast<int>(i));
        }
        for (const auto& group : members)
            if (group.size() > 1) solver.add(z3::atmost(vector(group), 1));
        for (const auto& [a, b] : conflicts.pairs) solver.add(!chosen[a] || !chosen[b]);
    }

    z3::expr_vector vector(const std::vector<int>& group) {
        z3::expr_vector out(ctx);
        for (int i : group) out.push_back(chosen[i]);
        return out;
    }

    z3::expr routed(std::size_t net) {
        return members[net].empty() ? ctx.bool_val(false) : z3::mk_or(vector(members[net]));
    }

    std::vector<int> picks(const z3::model& m) {
        std::vector<int> out(members.size(), -1);
        for (std::size_t k = 0; k < members.size(); ++k)
            for (int i : members[k])
                if (m.eval(chosen[i], true).is_true()) out[k] = i;
        return out;
    }
};

// Candidates of one net that another of the net dominates: no shorter and
// in conflict with every candidate that the other conflicts with. Swapping
// one for its dominator keeps a selection legal and no longer, so the least
// length over the rest is the least over all; candidates are taken by
// length, then by index, so that of two equal ones the later goes
std::vector<char> dominated(const std::vector<std::vector<int>>& members, const std::vector<Candidate>& candidates,
                            const Conflicts& conflicts) {
    std::vector<std::vector<int>> against(candidates.size());
    for (const auto& [a, b] : conflicts.pairs) {
        against[a].push_back(b);
        against[b].push_back(a);
    }
    for (auto& list : against) std::sort(list.begin(), list.end());
    std::vector<char> out(candidates.size(), 0);
    for (auto group : members) {
        std::sort(group.begin(), group.end(), [&](int a, int b) {
            return std::make_pair(candidates[a].length, a) < std::make_pair(candidates[b].length, b);
        });
        std::vector<int> kept;
        for (int c : group) {
            bool beaten = std::any_of(kept.begin(), kept.end(), [&](int k) {
                return std::includes(against[c].begin(), against[c].end(), against[k].begin(), against[k].end());
            });
            if (beaten) out[c] = 1;
            else kept.push_back(c);
        }
    }
    return out;
}

nm length_of(const std::vector<int>& picks, const std::vector<Candidate>& candidates) {
    nm sum = 0;
    for (int i : picks)
        if (i >= 0) sum += candidates[i].length;
    return sum;
}

}  // namespace

// ----------------------------------------------------------------------------
// Selection and its wire length
// ----------------------------------------------------------------------------

Selection select_routes(const std::vector<std::string>& nets, const std::vector<Candidate>& candidates,
                        const Conflicts& conflicts, const Template& tp, const std::string& cell, const std::string& stage,
                        std::vector<StageCount>& counts) {
    Selection out;
    Model m(nets, candidates, conflicts, tp.solver.rlimit_routing, tp.solver.seed);

    // Each net's guard asks for one of its candidates, so that an
    // unsatisfiable check names the nets of its core
    z3::expr_vector guards(m.ctx);
    for (std::size_t k = 0; k < nets.size(); ++k) {
        z3::expr g = m.ctx.bool_const(("net " + nets[k]).c_str());
        m.solver.add(z3::implies(g, m.routed(k)));
        guards.push_back(g);
    }
    if (counted_check(m.solver, cell, "selection" + stage, tp.solver.rlimit_routing, counts, guards) != z3::sat) {
        z3::expr_vector core = m.solver.unsat_core();
        for (std::size_t k = 0; k < nets.size(); ++k)
            for (unsigned i = 0; i < core.size(); ++i)
                if (z3::eq(core[i], guards[static_cast<int>(k)])) out.core.push_back(nets[k]);
        return out;
    }
    for (unsigned k = 0; k < guards.size(); ++k) m.solver.add(guards[k]);
    out.routed = true;
    out.chosen = m.picks(m.solver.get_model());
    out.length = length_of(out.chosen, candidates);

    // The length as weighted soft constraints, one for each candidate with
    // its length in grid steps as the weight of taking it, solved by the
    // optimiser's core-guided search; an unsatisfiable check one step below
    // its answer then proves it, each under what is left of the count
    nm step = to_nm(tp.rules.raw("grid"));
    unsigned left = tp.solver.rlimit_length;
    auto spend = [&]() {
        left -= static_cast<unsigned>(std::min<unsigned long long>(counts.back().rlimit, left));
        if (left == 0) throw OutOfCount("the wire-length count is spent");
    };
    std::vector<char> out_of_it = dominated(m.members, candidates, conflicts);
    for (std::size_t i = 0; i < candidates.size(); ++i)
        if (out_of_it[i]) m.solver.add(!m.chosen[i]);
    try {
        z3::optimize optimiser(m.ctx);
        z3::params settings(m.ctx);
        settings.set("rlimit", left);
        optimiser.set(settings);
        for (const auto& a : m.solver.assertions()) optimiser.add(a);
        for (std::size_t i = 0; i < candidates.size(); ++i)
            if (candidates[i].length > 0 && !out_of_it[i])
                optimiser.add_soft(!m.chosen[i], static_cast<unsigned>(candidates[i].length / step));
        if (counted_check(optimiser, cell, "wire length" + stage, left, counts) != z3::sat)
            throw Error(cell + ": the wire-length search found no selection where one exists" + stage);
        spend();
        out.chosen = m.picks(optimiser.get_model());
        out.length = length_of(out.chosen, candidates);

        z3::expr_vector terms(m.ctx);
        std::vector<int> weights;
        for (std::size_t i = 0; i < candidates.size(); ++i) {
            if (candidates[i].length <= 0 || out_of_it[i]) continue;
            terms.push_back(m.chosen[i]);
            weights.push_back(static_cast<int>(candidates[i].length / step));
        }
        if (out.length == 0 || terms.size() == 0) {
            out.proved = true;
            out.proof = "no wire";
            return out;
        }
        z3::expr below = m.ctx.bool_const("one step below the least length");
        m.solver.add(z3::implies(below, z3::pble(terms, weights.data(), static_cast<int>(out.length / step - 1))));
        z3::expr_vector assumed(m.ctx);
        assumed.push_back(below);
        configure(m.solver, left, tp.solver.seed);
        if (counted_check(m.solver, cell, "wire length proof" + stage, left, counts, assumed) != z3::unsat)
            throw Error(cell + ": a selection shorter than the optimiser's answer exists" + stage);
        out.proved = true;
        out.proof = "unsat at " + std::to_string(out.length - step) + " nm over the candidates";
    } catch (const OutOfCount&) {
        out.proof = "not proved least: the count of the length search ran out at " + std::to_string(out.length) + " nm";
    }
    return out;
}

// ----------------------------------------------------------------------------
// Relaxed selection
// ----------------------------------------------------------------------------

Selection relaxed_selection(const std::vector<std::string>& nets, const std::vector<Candidate>& candidates,
                            const Conflicts& conflicts, const Template& tp, const std::string& cell,
                            const std::string& stage, std::vector<StageCount>& counts) {
    Selection out;
    Model m(nets, candidates, conflicts, tp.solver.rlimit_routing, tp.solver.seed);
    z3::expr_vector routed(m.ctx);
    for (std::size_t k = 0; k < nets.size(); ++k) routed.push_back(m.routed(k));
    std::vector<int> ones(nets.size(), 1);
    for (int most = static_cast<int>(nets.size()) - 1; most >= 0; --most) {
        z3::expr under = m.ctx.bool_const(("routed at least " + std::to_string(most)).c_str());
        if (most > 0) m.solver.add(z3::implies(under, z3::pbge(routed, ones.data(), most)));
        z3::expr_vector assumed(m.ctx);
        assumed.push_back(under);
        bool sat = counted_check(m.solver, cell, "relaxed selection" + stage, tp.solver.rlimit_routing, counts, assumed) == z3::sat;
        if (sat) {
            out.chosen = m.picks(m.solver.get_model());
            out.length = length_of(out.chosen, candidates);
            return out;
        }
    }
    out.chosen.assign(nets.size(), -1);
    return out;
}

}  // namespace vialatch
