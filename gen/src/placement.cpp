// ============================================================================
// placement.cpp    z3 placement model with exact row widths
// ============================================================================

#include "vialatch/placement.h"
#include "vialatch/z3util.h"

#include <algorithm>
#include <functional>
#include <map>
#include <optional>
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

const std::string& side_net(const Finger& f, bool right, bool flipped) {
    return right ? (flipped ? f.source : f.drain) : (flipped ? f.drain : f.source);
}

// Rule values of the model in grid steps
struct Steps {
    nm grid = 1;
    int edge = 0, contact = 0, plain = 0, broken = 0;

    explicit Steps(const Template& tp) {
        grid = to_nm(tp.rules.raw("grid"));
        Pitches p = pitches(tp);
        edge = steps(p.edge, "row end");
        contact = steps(tp.contact_offset(), "contact offset");
        plain = steps(p.plain, "plain pitch");
        broken = steps(p.broken, "break pitch");
    }
    int steps(nm value, const std::string& what) const {
        if (value % grid != 0)
            throw Error("the placement value " + what + " (" + std::to_string(value) + " nm) is off the " +
                        std::to_string(grid) + " nm grid");
        return static_cast<int>(value / grid);
    }
};

// A position that holds a net's terminal when its condition holds
struct Candidate {
    z3::expr at;
    z3::expr when;
};

struct Model {
    z3::context& ctx;
    std::vector<z3::expr> pos, x, flip, cut, left, right, absent_left, absent_right;
    std::vector<std::string> nets;
    std::map<std::string, z3::expr> lo, hi;
    z3::expr span, splits;

    explicit Model(z3::context& c) : ctx(c), span(c.int_val(0)), splits(c.int_val(0)) {}

    z3::check_result check(z3::solver& s, const std::string& cell, const std::string& stage, unsigned rlimit,
                           std::vector<StageCount>& counts) const {
        return counted_check(s, cell, stage, rlimit, counts);
    }
};

void build(Model& m, z3::solver& s, const std::vector<Finger>& fingers, const Template& tp, nm width,
           const std::set<std::string>& plain) {
    Pitches p = pitches(tp);
    Steps u(tp);
    z3::context& ctx = m.ctx;
    std::size_t n = fingers.size();
    auto supply = [&](const std::string& net) { return net == tp.kinds.power || net == tp.kinds.ground; };
    for (std::size_t i = 0; i < n; ++i) {
        std::string k = std::to_string(i);
        m.pos.push_back(ctx.int_const(("pos_" + k).c_str()));
        m.flip.push_back(ctx.bool_const(("flip_" + k).c_str()));
        m.x.push_back(ctx.int_const(("x_" + k).c_str()));
        m.cut.push_back(ctx.bool_const(("cut_" + k).c_str()));
        m.left.push_back(ctx.int_const(("left_" + k).c_str()));
        m.right.push_back(ctx.int_const(("right_" + k).c_str()));
    }
    int right_end = u.steps(width - p.edge, "right row end");
    int whole = u.steps(width, "cell width");
    auto bounded = [&](const z3::expr& v) { s.add(v >= 0 && v <= whole); };
    for (std::size_t i = 0; i < n; ++i)
        for (const auto* v : {&m.x[i], &m.left[i], &m.right[i]}) bounded(*v);
    std::vector<z3::expr_vector> absent_left, absent_right;
    for (std::size_t i = 0; i < n; ++i) {
        absent_left.emplace_back(ctx);
        absent_right.emplace_back(ctx);
    }

    for (bool row : {false, true}) {
        std::vector<std::size_t> members;
        for (std::size_t i = 0; i < n; ++i)
            if (fingers[i].pmos == row) members.push_back(i);
        int count = static_cast<int>(members.size());
        if (count == 0) continue;

        // Orders, row ends
        z3::expr_vector order(ctx);
        for (auto i : members) {
            s.add(m.pos[i] >= 0 && m.pos[i] < count);
            s.add(m.x[i] >= u.edge && m.x[i] <= right_end);
            order.push_back(m.pos[i]);
            s.add(z3::implies(m.pos[i] == 0, m.left[i] == m.x[i] - u.contact));
            s.add(z3::implies(m.pos[i] == count - 1, m.right[i] == m.x[i] + u.contact && !m.cut[i]));
        }
        s.add(z3::distinct(order));

        // Interchangeable fingers keep their list order
        for (std::size_t a = 0; a < members.size(); ++a)
            for (std::size_t b = a + 1; b < members.size(); ++b)
                if (twins(fingers[members[a]], fingers[members[b]])) s.add(m.pos[members[a]] < m.pos[members[b]]);

        // Neighbour pitches and the terminals they face
        for (auto i : members)
            for (auto j : members) {
                if (i == j) continue;
                z3::expr adjacent = m.pos[j] == m.pos[i] + 1;
                s.add(z3::implies(m.pos[j] > m.pos[i], m.x[j] - m.x[i] >= u.plain));
                for (bool fi : {false, true})
                    for (bool fj : {false, true}) {
                        int pitch = u.steps(pair_pitch(fingers[i], fingers[j], fi, fj, p, plain), "pitch");
                        z3::expr when = adjacent && m.flip[i] == ctx.bool_val(fi) && m.flip[j] == ctx.bool_val(fj);
                        s.add(z3::implies(when, m.x[j] - m.x[i] >= pitch));
                        const std::string& a = side_net(fingers[i], true, fi);
                        const std::string& b = side_net(fingers[j], false, fj);
                        if (a != b) {
                            s.add(z3::implies(when, !m.cut[i]));
                            s.add(z3::implies(when, m.right[i] == m.x[i] + u.contact && m.left[j] == m.x[j] - u.contact));
                            continue;
                        }
                        if (plain.count(a)) {
                            s.add(z3::implies(when, !m.cut[i]));
                            absent_right[i].push_back(when);
                            absent_left[j].push_back(when);
                            continue;
                        }
                        // A break between neighbours of one contacted net
                        // gives room for routing and never narrows the row
                        s.add(z3::implies(when && m.cut[i], m.x[j] - m.x[i] >= u.broken && m.right[i] == m.x[i] + u.contact &&
                                                                m.left[j] == m.x[j] - u.contact));
                        s.add(z3::implies(when && !m.cut[i], m.left[j] == m.right[i] && m.right[i] >= m.x[i] + u.contact &&
                                                                 m.right[i] <= m.x[j] - u.contact));
                    }
            }
    }
    for (std::size_t i = 0; i < n; ++i) {
        m.absent_left.push_back(absent_left[i].empty() ? ctx.bool_val(false) : z3::mk_or(absent_left[i]));
        m.absent_right.push_back(absent_right[i].empty() ? ctx.bool_val(false) : z3::mk_or(absent_right[i]));
    }

    // Chain bound on each row's span, implied by the pitches above; some
    // finger is last, which the orders imply too but which spares z3 a
    // pigeonhole proof where no finger can be last
    for (bool row : {false, true}) {
        nm span = row_span_bound(fingers, row, p, plain);
        int count = 0;
        for (const auto& f : fingers) count += f.pmos == row;
        z3::expr_vector last(ctx);
        for (std::size_t i = 0; i < n; ++i)
            if (fingers[i].pmos == row) {
                s.add(z3::implies(m.pos[i] == count - 1, m.x[i] >= u.steps(p.edge + span, "row span")));
                last.push_back(m.pos[i] == count - 1);
            }
        if (count > 0) s.add(z3::mk_or(last));
    }

    // Mirror image: one order of two fingers that have no twin; every rule
    // below reads the same on a placement and its mirror image
    std::size_t first = n, second = n;
    std::size_t nmos_count = 0;
    for (const auto& f : fingers) nmos_count += !f.pmos;
    bool mirror_row = nmos_count * 2 < n;
    for (std::size_t i = 0; i < n; ++i) {
        if (fingers[i].pmos != mirror_row) continue;
        bool twin = false;
        for (std::size_t j = 0; j < n; ++j) twin = twin || (j != i && twins(fingers[i], fingers[j]));
        if (twin) continue;
        if (first == n) first = i;
        else if (second == n) second = i;
    }
    if (second < n) s.add(m.pos[first] < m.pos[second]);

    // Gate alignment across rows; a split column needs room for two stacked pads
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j) {
            if (fingers[i].pmos || !fingers[j].pmos) continue;
            z3::expr away = m.x[i] - m.x[j] >= u.plain || m.x[j] - m.x[i] >= u.plain;
            if (fingers[i].gate == fingers[j].gate || tp.split_gates) s.add(m.x[i] == m.x[j] || away);
            else s.add(away);
            if (fingers[i].gate != fingers[j].gate)
                m.splits = m.splits + z3::ite(m.x[i] == m.x[j], ctx.int_val(1), ctx.int_val(0));
        }

    // ------------------------------------------------------------------------
    // Terminals of every signal net
    // ------------------------------------------------------------------------

    auto is_net = [&](std::size_t i, bool right, const std::string& net) {
        bool plain_side = side_net(fingers[i], right, false) == net;
        bool flipped_side = side_net(fingers[i], right, true) == net;
        if (plain_side && flipped_side) return ctx.bool_val(true);
        if (plain_side) return !m.flip[i];
        if (flipped_side) return m.flip[i];
        return ctx.bool_val(false);
    };
    auto contact_at = [&](std::size_t i, bool right) { return right ? m.right[i] : m.left[i]; };
    auto present = [&](std::size_t i, bool right) { return !(right ? m.absent_right[i] : m.absent_left[i]); };

    std::set<std::string> named;
    for (const auto& f : fingers)
        for (const auto* net : {&f.drain, &f.gate, &f.source})
            if (!supply(*net)) named.insert(*net);
    m.nets.assign(named.begin(), named.end());

    std::map<std::string, std::vector<Candidate>> terminals;
    for (std::size_t i = 0; i < n; ++i) {
        for (bool right : {false, true})
            for (bool flipped : {false, true}) {
                const std::string& net = side_net(fingers[i], right, flipped);
                if (supply(net)) continue;
                if (flipped && side_net(fingers[i], right, false) == net) continue;
                terminals[net].push_back({contact_at(i, right), is_net(i, right, net) && present(i, right)});
            }
        if (!supply(fingers[i].gate)) terminals[fingers[i].gate].push_back({m.x[i], ctx.bool_val(true)});
    }
    z3::expr span = ctx.int_val(0);
    for (const auto& net : m.nets) {
        z3::expr lo = ctx.int_const(("lo_" + net).c_str());
        z3::expr hi = ctx.int_const(("hi_" + net).c_str());
        bounded(lo);
        bounded(hi);
        s.add(lo <= hi);
        for (const auto& c : terminals[net]) s.add(z3::implies(c.when, lo <= c.at && hi >= c.at));
        m.lo.emplace(net, lo);
        m.hi.emplace(net, hi);
        span = span + (hi - lo);
    }
    m.span = span;
}

// Terminal positions of each signal net in a solved placement
std::map<std::string, std::vector<nm>> net_terminals(const Placement& placed, const Template& tp,
                                                     const std::set<std::string>& plain) {
    std::map<std::string, std::vector<nm>> out;
    auto add = [&](const std::string& net, nm x) {
        if (net != tp.kinds.power && net != tp.kinds.ground) out[net].push_back(x);
    };
    nm c = tp.contact_offset();
    for (bool row : {false, true}) {
        std::vector<const Finger*> fs;
        for (const auto& f : placed.fingers)
            if (f.pmos == row) fs.push_back(&f);
        std::sort(fs.begin(), fs.end(), [](const Finger* a, const Finger* b) { return a->pos < b->pos; });
        for (std::size_t k = 0; k < fs.size(); ++k) {
            const Finger& f = *fs[k];
            add(f.gate, f.x);
            if (k == 0) add(f.left(), f.x - c);
            if (k + 1 == fs.size() || f.right() != fs[k + 1]->left() || f.cut) {
                add(f.right(), f.x + c);
                if (k + 1 < fs.size()) add(fs[k + 1]->left(), fs[k + 1]->x - c);
            } else if (!plain.count(f.right())) {
                add(f.right(), *f.shared_contact);
            }
        }
    }
    return out;
}

Placement extract(const Model& m, const z3::model& model, const std::vector<Finger>& fingers, const Template& tp,
                  int sites, const std::set<std::string>& plain) {
    nm grid = to_nm(tp.rules.raw("grid"));
    auto value = [&](const z3::expr& e) { return model.eval(e, true).get_numeral_int64() * grid; };
    Placement out;
    out.fingers = fingers;
    out.sites = sites;
    out.width = sites * tp.site_width;
    for (std::size_t i = 0; i < fingers.size(); ++i) {
        Finger& f = out.fingers[i];
        f.pos = model.eval(m.pos[i], true).get_numeral_int();
        f.flip = model.eval(m.flip[i], true).is_true();
        f.x = value(m.x[i]);
        f.cut = model.eval(m.cut[i], true).is_true();
    }
    for (std::size_t i = 0; i < fingers.size(); ++i)
        for (std::size_t j = 0; j < fingers.size(); ++j) {
            Finger& f = out.fingers[i];
            const Finger& h = out.fingers[j];
            if (f.pmos == h.pmos && h.pos == f.pos + 1 && f.right() == h.left() && !f.cut && !plain.count(f.right()))
                f.shared_contact = value(m.right[i]);
        }
    out.splits = model.eval(m.splits, true).get_numeral_int();

    // Shift to the left edge; every rule is kept under a shift
    Pitches p = pitches(tp);
    nm least = out.width;
    for (const auto& f : out.fingers) least = std::min(least, f.x);
    nm shift = least - p.edge;
    nm right = 0;
    for (auto& f : out.fingers) {
        f.x -= shift;
        if (f.shared_contact) *f.shared_contact -= shift;
        right = std::max(right, f.x + p.edge);
    }
    out.extent_left = p.edge - tp.gate_length() / 2 - tp.end_extension();
    out.extent_right = right - tp.activ_keepout();

    auto terminals = net_terminals(out, tp, plain);
    for (const auto& [net, at] : terminals)
        out.span += *std::max_element(at.begin(), at.end()) - *std::min_element(at.begin(), at.end());
    return out;
}

}  // namespace

// ----------------------------------------------------------------------------
// Drawing placements of one width
// ----------------------------------------------------------------------------

struct Drawer::State {
    const Netlist& netlist;
    const Template& tp;
    int sites;
    std::vector<Finger> fingers;
    std::set<std::string> plain;
    z3::context ctx;
    z3::solver solver;
    Model model;
    std::vector<StageCount> counts;
    std::string stage;
    bool started = false, done = false;
    long long bound = 0, step = 1;

    // Placements with fewer split columns come first, a scope for each
    // count; blocking clauses outlive their scope
    int splits = 0, most_splits = 0;
    std::vector<z3::expr> blocks;

    State(const Netlist& n, const Template& t, int s)
        : netlist(n), tp(t), sites(s), fingers(fold(n, t)), solver(ctx), model(ctx) {
        auto list = plain_nets(netlist, fingers);
        plain.insert(list.begin(), list.end());
        configure(solver, tp.solver.rlimit_placement, tp.solver.seed);
        build(model, solver, fingers, tp, sites * tp.site_width, plain);
        stage = "placement drawing at " + std::to_string(sites) + " sites";
        int nmos = 0, pmos = 0;
        for (const auto& f : fingers) (f.pmos ? pmos : nmos) += 1;
        most_splits = tp.split_gates ? std::min(nmos, pmos) : 0;
        solver.push();
        solver.add(model.splits == ctx.int_val(0));
    }

    bool next_scope() {
        if (splits >= most_splits) return false;
        ++splits;
        solver.pop();
        solver.push();
        solver.add(model.splits == ctx.int_val(splits));
        for (const auto& b : blocks) solver.add(b);
        started = false;
        return true;
    }

    bool check() { return model.check(solver, netlist.cell, stage, tp.solver.rlimit_placement, counts) == z3::sat; }
    long long steps(nm value) const { return value / to_nm(tp.rules.raw("grid")); }
};

Drawer::Drawer(const Netlist& netlist, const Template& tp, int sites)
    : state_(std::make_unique<State>(netlist, tp, sites)) {}
Drawer::~Drawer() = default;
bool Drawer::exhausted() const { return state_->done; }
const std::vector<StageCount>& Drawer::counts() const { return state_->counts; }

std::optional<Placement> Drawer::next() {
    State& st = *state_;
    if (st.done) return std::nullopt;
    z3::context& ctx = st.ctx;

    // The first placement sets the scale of the span bound: it starts at half
    // that placement's span and rises by a fixed fraction of it
    while (!st.started) {
        st.started = true;
        if (!st.check()) {
            if (st.next_scope()) continue;
            st.done = true;
            return std::nullopt;
        }
        Placement first = extract(st.model, st.solver.get_model(), st.fingers, st.tp, st.sites, st.plain);
        long long span = st.steps(first.span);
        st.bound = span / 2;
        st.step = std::max(1LL, span / (2LL * st.tp.solver.span_steps));
    }
    while (true) {
        st.solver.push();
        st.solver.add(st.model.span <= ctx.int_val(static_cast<int64_t>(st.bound)));
        bool found = st.check();
        if (found) {
            z3::model model = st.solver.get_model();
            Placement placed = extract(st.model, model, st.fingers, st.tp, st.sites, st.plain);
            st.solver.pop();

            // Block its orders, orientations, breaks, shared columns and column order
            z3::expr_vector differ(ctx);
            std::size_t n = st.fingers.size();
            for (std::size_t i = 0; i < n; ++i) {
                differ.push_back(st.model.pos[i] != placed.fingers[i].pos);
                differ.push_back(st.model.flip[i] != ctx.bool_val(placed.fingers[i].flip));
                differ.push_back(st.model.cut[i] != ctx.bool_val(placed.fingers[i].cut));
            }
            for (std::size_t i = 0; i < n; ++i)
                for (std::size_t j = 0; j < n; ++j) {
                    if (st.fingers[i].pmos || !st.fingers[j].pmos) continue;
                    const Finger& a = placed.fingers[i];
                    const Finger& b = placed.fingers[j];
                    z3::expr same = st.model.x[i] == st.model.x[j];
                    z3::expr before = st.model.x[i] < st.model.x[j];
                    differ.push_back(a.x == b.x ? !same : same);
                    differ.push_back(a.x < b.x ? !before : before);
                }
            st.blocks.push_back(z3::mk_or(differ));
            st.solver.add(st.blocks.back());
            return placed;
        }
        st.solver.pop();

        // Nothing left under this bound: stop when nothing is left at all,
        // else raise the bound, at most to the span of a placement still left
        if (!st.check()) {
            if (st.next_scope()) return next();
            st.done = true;
            return std::nullopt;
        }
        Placement left = extract(st.model, st.solver.get_model(), st.fingers, st.tp, st.sites, st.plain);
        st.bound = std::min(st.bound + st.step, st.steps(left.span));
    }
}

// ----------------------------------------------------------------------------
// Solving
// ----------------------------------------------------------------------------

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, int sites) {
    PlacementSolve out;
    Drawer drawer(netlist, tp, sites);
    while (static_cast<int>(out.candidates.size()) < tp.solver.placements_per_width) {
        auto placed = drawer.next();
        if (!placed) break;
        out.candidates.push_back(*placed);
    }
    out.exhausted = drawer.exhausted();
    out.counts = drawer.counts();
    return out;
}

int span_bound_sites(const Netlist& netlist, const Template& tp) {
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
    return static_cast<int>((longest + tp.site_width - 1) / tp.site_width);
}

PlacementSolve solve_placement(const Netlist& netlist, const Template& tp, bool enumerate, int largest) {
    auto fingers = fold(netlist, tp);
    auto plain_list = plain_nets(netlist, fingers);
    std::set<std::string> plain(plain_list.begin(), plain_list.end());
    largest = largest > 0 ? std::min(largest, tp.solver.max_sites) : tp.solver.max_sites;
    int lower = span_bound_sites(netlist, tp);

    PlacementSolve out;
    auto feasible = [&](int sites) {
        z3::context ctx;
        z3::solver s(ctx);
        configure(s, tp.solver.rlimit_placement, tp.solver.seed);
        Model m(ctx);
        build(m, s, fingers, tp, sites * tp.site_width, plain);
        std::string stage = "placement width " + std::to_string(sites) + " sites";
        return m.check(s, netlist.cell, stage, tp.solver.rlimit_placement, out.counts) == z3::sat;
    };

    if (lower > largest) {
        out.proof = "the row span bound alone needs " + std::to_string(lower) + " sites";
        return out;
    }
    if (lower > 1 && feasible(lower - 1))
        throw Error(netlist.cell + ": the placement model found a width below its own lower bound");
    for (int sites = lower; sites <= largest; ++sites) {
        if (!feasible(sites)) continue;
        out.optimum_sites = sites;
        out.proof = sites > 1 ? "unsat at " + std::to_string(sites - 1) + " sites" : "one site is the least width";
        if (!enumerate) return out;
        auto drawn = solve_placement(netlist, tp, sites);
        out.candidates = drawn.candidates;
        out.exhausted = drawn.exhausted;
        out.counts.insert(out.counts.end(), drawn.counts.begin(), drawn.counts.end());
        return out;
    }
    out.proof = "unsat at every width up to " + std::to_string(largest) + " sites";
    return out;
}

}  // namespace vialatch
