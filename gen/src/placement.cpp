// ============================================================================
// placement.cpp    z3 placement model with exact row widths
// ============================================================================

#include "vialatch/placement.h"
#include "vialatch/z3util.h"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

namespace vialatch {

// ----------------------------------------------------------------------------
// Folding and pitches
// ----------------------------------------------------------------------------

std::vector<Finger> fold(const Netlist& netlist, const Template& tp) {
    std::vector<Finger> fingers;
    nm grid = to_nm(tp.rules.raw("grid"));
    for (std::size_t i = 0; i < netlist.devices.size(); ++i) {
        const Device& d = netlist.devices[i];
        nm limit = tp.band_limit(d.pmos);
        int count = static_cast<int>((d.width + limit - 1) / limit);
        if (count > tp.solver.max_fingers)
            throw Error(netlist.cell + ": the device " + d.name + " (W = " + std::to_string(to_um(d.width)) +
                        " um) needs " + std::to_string(count) + " fingers in its band of " +
                        std::to_string(to_um(limit)) + " um; the template allows " +
                        std::to_string(tp.solver.max_fingers));
        nm each = d.width / count;
        if (each % grid != 0 || each * count != d.width)
            throw Error(netlist.cell + ": the device " + d.name + " cannot be folded into " + std::to_string(count) +
                        " equal fingers on the " + std::to_string(grid) + " nm grid");
        for (int f = 0; f < count; ++f) {
            Finger fg;
            fg.name = count == 1 ? d.name : d.name + "_f" + std::to_string(f);
            fg.device = static_cast<int>(i);
            fg.pmos = d.pmos;
            fg.drain = d.drain;
            fg.gate = d.gate;
            fg.source = d.source;
            fg.width = each;
            fingers.push_back(fg);
        }
    }
    return fingers;
}

Pitches pitches(const Template& tp) {
    Pitches p;
    nm length = tp.gate_length();
    p.contacted = length + 2 * tp.rules("Cnt_f") + tp.rules("Cnt_a");
    p.plain = length + tp.rules("Gat_b");
    p.broken = length + 2 * tp.end_extension() + tp.rules("Act_b");
    p.edge = tp.activ_keepout() + tp.end_extension() + length / 2;
    return p;
}

std::vector<std::string> plain_nets(const Netlist& netlist, const std::vector<Finger>& fingers) {
    std::map<std::string, int> diffusion;
    std::map<std::string, std::set<bool>> rows;
    std::set<std::string> gates, ports(netlist.ports.begin(), netlist.ports.end());
    for (const auto& f : fingers) {
        for (const auto* n : {&f.drain, &f.source}) {
            ++diffusion[*n];
            rows[*n].insert(f.pmos);
        }
        gates.insert(f.gate);
    }
    std::vector<std::string> plain;
    for (const auto& [net, count] : diffusion)
        if (count == 2 && rows[net].size() == 1 && !gates.count(net) && !ports.count(net)) plain.push_back(net);
    return plain;
}

static nm pair_pitch(const Finger& a, const Finger& b, bool flip_a, bool flip_b, const Pitches& p,
                     const std::set<std::string>& plain) {
    const std::string& right = flip_a ? a.source : a.drain;
    const std::string& left = flip_b ? b.drain : b.source;
    if (right != left) return p.broken;
    return plain.count(right) ? p.plain : p.contacted;
}

// Least gate-to-gate span of a row: the fingers form at least as many
// diffusion chains as the odd ends of its diffusion graph demand (two per
// chain, one chain for a component with none), every gap between chains is a
// break, and only a plain net can close a gap at the plain pitch
nm row_span_bound(const std::vector<Finger>& fingers, bool row, const Pitches& p, const std::set<std::string>& plain) {
    std::map<std::string, int> degree;
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> find = [&](const std::string& v) {
        if (!parent.count(v)) parent[v] = v;
        return parent[v] == v ? v : parent[v] = find(parent[v]);
    };
    nm count = 0;
    for (const auto& f : fingers) {
        if (f.pmos != row) continue;
        ++count;
        ++degree[f.drain];
        ++degree[f.source];
        parent[find(f.drain)] = find(f.source);
    }
    if (count == 0) return 0;
    std::map<std::string, int> odd;
    for (const auto& [net, d] : degree) odd[find(net)] += d % 2;
    nm chains = 0;
    for (const auto& [component, ends] : odd) chains += std::max(1, ends / 2);
    nm shared = count - chains;
    nm plain_row = 0;
    for (const auto& net : plain)
        for (const auto& f : fingers)
            if (f.pmos == row && (f.drain == net || f.source == net)) {
                ++plain_row;
                break;
            }
    nm cheap = std::min(shared, plain_row);
    return (chains - 1) * p.broken + (shared - cheap) * p.contacted + cheap * p.plain;
}

// ----------------------------------------------------------------------------
// Model
// ----------------------------------------------------------------------------

namespace {

// Fingers that can trade places: one row, one gate, one width, one pair of nets
bool twins(const Finger& p, const Finger& q) {
    return p.pmos == q.pmos && p.gate == q.gate && p.width == q.width &&
           ((p.drain == q.drain && p.source == q.source) || (p.drain == q.source && p.source == q.drain));
}

struct Model {
    z3::context& ctx;
    std::vector<z3::expr> pos, x;
    std::vector<z3::expr> flip;
    explicit Model(z3::context& c) : ctx(c) {}
};

void build(Model& m, z3::solver& s, const std::vector<Finger>& fingers, const Template& tp, nm width,
           const std::set<std::string>& plain) {
    Pitches p = pitches(tp);
    std::size_t n = fingers.size();
    for (std::size_t i = 0; i < n; ++i) {
        m.pos.push_back(m.ctx.int_const(("pos_" + std::to_string(i)).c_str()));
        m.flip.push_back(m.ctx.bool_const(("flip_" + std::to_string(i)).c_str()));
        m.x.push_back(m.ctx.int_const(("x_" + std::to_string(i)).c_str()));
    }
    for (bool row : {false, true}) {
        std::vector<std::size_t> members;
        for (std::size_t i = 0; i < n; ++i)
            if (fingers[i].pmos == row) members.push_back(i);
        int count = static_cast<int>(members.size());
        if (count == 0) continue;

        // Orders, row ends
        z3::expr_vector order(m.ctx);
        for (auto i : members) {
            s.add(m.pos[i] >= 0 && m.pos[i] < count);
            s.add(m.x[i] >= static_cast<int>(p.edge) && m.x[i] <= static_cast<int>(width - p.edge));
            order.push_back(m.pos[i]);
        }
        s.add(z3::distinct(order));

        // Interchangeable fingers keep their list order
        for (std::size_t a = 0; a < members.size(); ++a)
            for (std::size_t b = a + 1; b < members.size(); ++b)
                if (twins(fingers[members[a]], fingers[members[b]])) s.add(m.pos[members[a]] < m.pos[members[b]]);

        // Neighbour pitches
        for (auto i : members)
            for (auto j : members) {
                if (i == j) continue;
                z3::expr adjacent = m.pos[j] == m.pos[i] + 1;
                s.add(z3::implies(m.pos[j] > m.pos[i], m.x[j] - m.x[i] >= static_cast<int>(p.plain)));
                for (bool fi : {false, true})
                    for (bool fj : {false, true}) {
                        nm pitch = pair_pitch(fingers[i], fingers[j], fi, fj, p, plain);
                        z3::expr when = adjacent && m.flip[i] == m.ctx.bool_val(fi) && m.flip[j] == m.ctx.bool_val(fj);
                        s.add(z3::implies(when, m.x[j] - m.x[i] >= static_cast<int>(pitch)));
                    }
            }
    }

    // Chain bound on each row's span, implied by the pitches above
    for (bool row : {false, true}) {
        nm span = row_span_bound(fingers, row, p, plain);
        int count = 0;
        for (const auto& f : fingers) count += f.pmos == row;
        for (std::size_t i = 0; i < n; ++i)
            if (fingers[i].pmos == row)
                s.add(z3::implies(m.pos[i] == count - 1, m.x[i] >= static_cast<int>(p.edge + span)));
    }

    // Mirror image: one order of two fingers that have no twin
    std::size_t first = n, second = n;
    std::size_t nmos_count = 0;
    for (const auto& f : fingers) nmos_count += !f.pmos;
    bool row = nmos_count * 2 < n;
    for (std::size_t i = 0; i < n; ++i) {
        if (fingers[i].pmos != row) continue;
        bool twin = false;
        for (std::size_t j = 0; j < n; ++j) twin = twin || (j != i && twins(fingers[i], fingers[j]));
        if (twin) continue;
        if (first == n) first = i;
        else if (second == n) second = i;
    }
    if (second < n) s.add(m.pos[first] < m.pos[second]);

    // Gate alignment across rows
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j) {
            if (fingers[i].pmos || !fingers[j].pmos) continue;
            z3::expr apart = m.x[i] - m.x[j] >= static_cast<int>(p.plain) || m.x[j] - m.x[i] >= static_cast<int>(p.plain);
            if (fingers[i].gate == fingers[j].gate || tp.split_gates) s.add(m.x[i] == m.x[j] || apart);
            else s.add(apart);
        }
}

// Greedy packing to the left that keeps the model's order and alignments
Placement compact(const std::vector<Finger>& solved, const Template& tp, const std::set<std::string>& plain) {
    Pitches p = pitches(tp);
    std::vector<std::size_t> order(solved.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return solved[a].x < solved[b].x; });

    Placement out;
    out.fingers = solved;
    std::map<std::size_t, nm> placed;
    for (std::size_t k = 0; k < order.size();) {
        std::vector<std::size_t> group{order[k]};
        std::size_t next = k + 1;
        while (next < order.size() && solved[order[next]].x == solved[order[k]].x) group.push_back(order[next++]);
        nm x = p.edge;
        for (auto g : group) {
            for (const auto& [q, xq] : placed) {
                if (solved[q].pmos == solved[g].pmos) {
                    if (solved[q].pos + 1 == solved[g].pos)
                        x = std::max(x, xq + pair_pitch(solved[q], solved[g], solved[q].flip, solved[g].flip, p, plain));
                    else if (solved[q].pos < solved[g].pos)
                        x = std::max(x, xq + p.plain);
                } else {
                    x = std::max(x, xq + p.plain);
                }
            }
        }
        for (auto g : group) placed[g] = x;
        k = next;
    }
    nm right = 0;
    for (auto& f : out.fingers) {
        f.x = placed[static_cast<std::size_t>(&f - &out.fingers[0])];
        right = std::max(right, f.x + p.edge);
    }
    out.extent_left = p.edge - tp.gate_length() / 2 - tp.end_extension();
    out.extent_right = right - tp.activ_keepout();
    return out;
}

}  // namespace

// ----------------------------------------------------------------------------
// Solving
// ----------------------------------------------------------------------------

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, int sites) {
    PlacementSolve out;
    auto fingers = fold(netlist, tp);
    auto plain_list = plain_nets(netlist, fingers);
    std::set<std::string> plain(plain_list.begin(), plain_list.end());

    z3::context ctx;
    z3::solver s(ctx);
    configure(s, tp.solver.rlimit_placement, tp.solver.seed);
    Model m(ctx);
    nm width = sites * tp.site_width;
    build(m, s, fingers, tp, width, plain);

    // Aligned gates first: NMOS and PMOS of one gate net in one column
    z3::expr aligned = ctx.int_val(0);
    int most = 0;
    for (std::size_t i = 0; i < fingers.size(); ++i)
        for (std::size_t j = 0; j < fingers.size(); ++j)
            if (!fingers[i].pmos && fingers[j].pmos && fingers[i].gate == fingers[j].gate) {
                aligned = aligned + z3::ite(m.x[i] == m.x[j], ctx.int_val(1), ctx.int_val(0));
                ++most;
            }

    // Split columns only after every placement without one
    z3::expr splits = ctx.int_val(0);
    for (std::size_t i = 0; i < fingers.size(); ++i)
        for (std::size_t j = 0; j < fingers.size(); ++j)
            if (!fingers[i].pmos && fingers[j].pmos && fingers[i].gate != fingers[j].gate)
                splits = splits + z3::ite(m.x[i] == m.x[j], ctx.int_val(1), ctx.int_val(0));

    // The most alignment that any placement reaches, so that enumeration
    // starts at a level that holds placements
    std::string stage = "placement enumeration at " + std::to_string(sites) + " sites";
    {
        z3::optimize best(ctx);
        z3::params p(ctx);
        p.set("rlimit", tp.solver.rlimit_placement);
        best.set(p);
        for (const auto& a : s.assertions()) best.add(a);
        best.maximize(aligned);
        if (counted_check(best, netlist.cell, "placement alignment at " + std::to_string(sites) + " sites",
                          tp.solver.rlimit_placement, out.counts) == z3::sat)
            most = best.get_model().eval(aligned, true).get_numeral_int();
    }

    std::vector<z3::expr> blocked;
    for (int phase = 0; phase < 2; ++phase)
    for (int target = most; target >= 0; --target) {
        s.push();
        s.add(aligned >= target);
        s.add(phase == 0 ? splits == 0 : splits > 0);
        for (const auto& b : blocked) s.add(b);
        while (static_cast<int>(out.candidates.size()) < tp.solver.placements_per_width) {
            if (counted_check(s, netlist.cell, stage, tp.solver.rlimit_placement, out.counts) != z3::sat) break;
            z3::model model = s.get_model();
            std::vector<Finger> solved = fingers;
            z3::expr_vector differ(ctx);
            for (std::size_t i = 0; i < fingers.size(); ++i) {
                solved[i].pos = model.eval(m.pos[i], true).get_numeral_int();
                solved[i].flip = model.eval(m.flip[i], true).is_true();
                solved[i].x = model.eval(m.x[i], true).get_numeral_int64();
                differ.push_back(m.pos[i] != solved[i].pos);
                differ.push_back(m.flip[i] != ctx.bool_val(solved[i].flip));
            }
            Placement placed = compact(solved, tp, plain);
            placed.sites = sites;
            placed.width = width;
            out.candidates.push_back(placed);
            blocked.push_back(z3::mk_or(differ));
            s.add(blocked.back());
        }
        s.pop();
    }
    return out;
}

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, bool enumerate) {
    auto fingers = fold(netlist, tp);
    auto plain_list = plain_nets(netlist, fingers);
    std::set<std::string> plain(plain_list.begin(), plain_list.end());
    Pitches p = pitches(tp);

    nm longest = 0;
    for (bool row : {false, true}) {
        nm count = 0;
        for (const auto& f : fingers) count += f.pmos == row;
        if (count) longest = std::max(longest, 2 * p.edge + row_span_bound(fingers, row, p, plain));
    }
    int lower = static_cast<int>((longest + tp.site_width - 1) / tp.site_width);

    PlacementSolve out;
    auto feasible = [&](int sites) {
        z3::context ctx;
        z3::solver s(ctx);
        configure(s, tp.solver.rlimit_placement, tp.solver.seed);
        Model m(ctx);
        build(m, s, fingers, tp, sites * tp.site_width, plain);
        return counted_check(s, netlist.cell, "placement width " + std::to_string(sites) + " sites",
                             tp.solver.rlimit_placement, out.counts) == z3::sat;
    };

    if (lower > 1 && feasible(lower - 1))
        throw Error(netlist.cell + ": the placement model found a width below its own lower bound");
    for (int sites = lower; sites <= tp.solver.max_sites; ++sites) {
        if (!feasible(sites)) continue;
        out.optimum_sites = sites;
        out.proof = sites > 1 ? "unsat at " + std::to_string(sites - 1) + " sites" : "one site is the least width";
        if (!enumerate) return out;
        auto enumerated = solve_placement(netlist, tp, sites);
        out.candidates = enumerated.candidates;
        out.counts.insert(out.counts.end(), enumerated.counts.begin(), enumerated.counts.end());
        return out;
    }
    throw Error(netlist.cell + ": no placement fits within the template's largest width of " +
                std::to_string(tp.solver.max_sites) + " sites");
}

}  // namespace vialatch
