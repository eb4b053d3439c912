// ============================================================================
// test_walls.cpp    Metal2 walls: template rows, conflicts, routes and LEF
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/generator.h"
#include "vialatch/layout.h"
#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/route_parts.h"
#include "vialatch/router.h"
#include "vialatch/template.h"

#include "scratch.h"
#include "spacing.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using vialatch::ItemKind;
using vialatch::Layer;
using vialatch::nm;
using vialatch::Rect;
using json = nlohmann::json;

namespace {

using testsupport::root;
using testsupport::Scratch;
namespace fs = std::filesystem;

const std::string real_template = root + "/tech/template.json";

const vialatch::Template& shared_template() {
    static const vialatch::Template cell_template = vialatch::read_template(real_template);
    return cell_template;
}

nm grid() { return vialatch::to_nm(shared_template().rules.raw("grid")); }

json template_json() {
    std::ifstream in(real_template);
    return json::parse(in);
}

// The template with one edit, read back
vialatch::Template edited(const Scratch& scratch, const std::function<void(json&)>& edit) {
    json t = template_json();
    edit(t);
    return vialatch::read_template(scratch.write("template.json", t.dump(2)));
}

std::string read_error(const Scratch& scratch, const std::function<void(json&)>& edit) {
    try {
        edited(scratch, edit);
    } catch (const vialatch::Error& e) {
        return e.what();
    }
    return "";
}

// An inverter of the given widths
std::string inverter(const std::string& name, const std::string& wn, const std::string& wp) {
    return "* test cell\n.subckt " + name + " A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=" + wn +
           "u l=0.13u\nMP0 Y A VDD VDD sg13_lv_pmos w=" + wp + "u l=0.13u\n.ends " + name + "\n";
}

// The model of the first placement at a width, with Metal2 walls allowed
struct Routed {
    vialatch::CellGeometry geometry;
    vialatch::RouteModel model;
};

Routed wall_model(const vialatch::Netlist& netlist, int sites) {
    const auto& tp = shared_template();
    auto solve = vialatch::solve_placement(netlist, tp, sites);
    EXPECT_FALSE(solve.candidates.empty());
    Routed out;
    out.geometry = vialatch::derive_geometry(netlist, solve.candidates.front(), 0, tp);
    out.geometry.metal2_walls = true;
    out.model = vialatch::build_options(out.geometry, tp);
    vialatch::compute_conflicts(out.model, out.geometry, tp);
    return out;
}

int variable(const vialatch::RouteModel& model, const std::string& name) {
    for (int v = 0; v < model.logic.size(); ++v)
        if (model.logic.names[v] == name) return v;
    return -1;
}

int wall_of(const vialatch::RouteModel& model, const std::string& net) {
    for (const auto& [n, v] : model.walls)
        if (n == net) return v;
    return -1;
}

std::string track_name(const std::string& net, nm x) {
    return net + " Metal2 wall on track " + std::to_string(vialatch::to_um(x));
}

using testsupport::has_clause;

// One free option for each shape, in a cell wide enough for every keep-out
vialatch::RouteModel conflicts_of(const std::vector<vialatch::Item>& shapes) {
    vialatch::RouteModel model;
    for (auto item : shapes) {
        item.var = model.logic.add(item.net + " shape " + std::to_string(model.items.size()));
        model.items.push_back(item);
    }
    vialatch::CellGeometry geometry;
    geometry.cell = "vi_test";
    geometry.width = vialatch::to_nm(10.0);
    vialatch::compute_conflicts(model, geometry, shared_template());
    return model;
}

vialatch::Item metal2(const std::string& net, const Rect& rect, bool access = false) {
    vialatch::Item item;
    item.kind = access ? ItemKind::access : ItemKind::wall;
    item.net = net;
    item.pieces.push_back({Layer::metal2, rect, false, access});
    return item;
}

}  // namespace

// ----------------------------------------------------------------------------
// Template: wall Via1 rows and the Metal2 end enclosure
// ----------------------------------------------------------------------------

TEST(WallTemplate, RowsAndRulesRead) {
    const auto& tp = shared_template();
    std::vector<nm> rows{760, 1100, 1440, 1780, 2120};
    EXPECT_EQ(tp.wall_via_rows, rows);
    EXPECT_EQ(tp.rules("M2_c1"), 50);   // from the kit's full deck
    EXPECT_EQ(tp.rules("Mn_b"), 210);
    EXPECT_EQ(tp.metal2_end(), 145);
}

// Finding W2: a Via1 on row 0.42 brings its Metal1 landing 0.175 um from
// the VSS rail, under M1.b; on row 2.46 the landing keeps 0.235 um from the
// VDD rail, but the Metal2 end comes 0.19 um from what a via stack leaves on
// the rail, under Mn.b (finding W3); rows 0.76 and 2.12 are legal
TEST(WallTemplate, ViaRowNextToTheRailRefused) {
    Scratch scratch;
    std::string low = read_error(scratch, [](json& t) { t["metal2_wall"]["via_rows"] = json::array({0.42, 1.78}); });
    EXPECT_NE(low.find("Via1 row 0.420000 brings its Metal1 landing within M1.b of a rail"), std::string::npos) << low;
    std::string high = read_error(scratch, [](json& t) { t["metal2_wall"]["via_rows"] = json::array({0.76, 2.46}); });
    EXPECT_NE(high.find("Via1 row 2.460000 brings its Metal2 within Mn.b"), std::string::npos) << high;
    std::string off = read_error(scratch, [](json& t) { t["metal2_wall"]["via_rows"] = json::array({0.76, 1.25}); });
    EXPECT_NE(off.find("is not a template row"), std::string::npos) << off;
    EXPECT_EQ(read_error(scratch, [](json& t) { t["metal2_wall"]["via_rows"] = json::array({0.76, 2.12}); }), "");
}

// Finding W3: a wall's Metal2 keeps Mn.b from what a rail's via stack leaves.
// A Via1 on row 0.76 shifted 0.025 um down puts the Metal2 end at 0.59 um,
// so a reach of 0.38 um is just legal and 0.385 um is not
TEST(WallTemplate, RailReachJustPastTheLimit) {
    Scratch scratch;
    EXPECT_EQ(read_error(scratch, [](json& t) { t["metal2_wall"]["rail_metal2_reach"] = 0.38; }), "");
    std::string past = read_error(scratch, [](json& t) { t["metal2_wall"]["rail_metal2_reach"] = 0.385; });
    EXPECT_NE(past.find("Metal2 within Mn.b of the Metal2 of a rail's via stack"), std::string::npos) << past;
    std::string missing = read_error(scratch, [](json& t) { t["metal2_wall"].erase("rail_metal2_reach"); });
    EXPECT_NE(missing.find("metal2_wall.rail_metal2_reach"), std::string::npos) << missing;
    std::string garbled = read_error(scratch, [](json& t) { t["metal2_wall"]["rail_metal2_reach"] = "wide"; });
    EXPECT_NE(garbled.find("is not a number"), std::string::npos) << garbled;
}

TEST(WallTemplate, DeckRulesNamedOnly) {
    Scratch scratch;
    std::string absent = read_error(scratch, [](json& t) { t["kit"]["deck_rules"] = json::array({"M2.c9"}); });
    EXPECT_NE(absent.find("gives no value for rule M2.c9"), std::string::npos) << absent;
    std::string twice = read_error(scratch, [](json& t) { t["kit"]["deck_rules"] = json::array({"V1.c1"}); });
    EXPECT_NE(twice.find("is in the rule file already"), std::string::npos) << twice;
    std::string missing = read_error(scratch, [](json& t) { t["kit"]["deck"] = "/nonexistent/nokit.drc"; });
    EXPECT_NE(missing.find("cannot read the kit rule deck"), std::string::npos) << missing;
    std::string none = read_error(scratch, [](json& t) { t["kit"]["deck_rules"] = json::array(); });
    EXPECT_NE(none.find("has no rule M2_c1"), std::string::npos) << none;
}

// ----------------------------------------------------------------------------
// Kit cell widths
// ----------------------------------------------------------------------------

TEST(KitCell, WidthsOfTheRoutingCasesKitCells) {
    const auto& tp = shared_template();
    EXPECT_EQ(vialatch::kit_sites(tp, "sg13g2_mux2_1"), 10);
    EXPECT_EQ(vialatch::kit_sites(tp, "sg13g2_dlhq_1"), 17);
    EXPECT_EQ(vialatch::kit_sites(tp, "sg13g2_lgcp_1"), 15);
    EXPECT_EQ(vialatch::kit_sites(tp, "sg13g2_dlhrq_1"), 15);
}

TEST(KitCell, MissingOrGarbledCellFails) {
    Scratch scratch;
    auto tp = shared_template();
    EXPECT_THROW(vialatch::kit_sites(tp, "sg13g2_nocell_1"), vialatch::Error);
    tp.kit_lef = scratch.write("garbled.lef", "MACRO sg13g2_mux2_1\n  SIZE wide BY 3.78 ;\nEND sg13g2_mux2_1\n");
    EXPECT_THROW(vialatch::kit_sites(tp, "sg13g2_mux2_1"), vialatch::Error);
    tp.kit_lef = scratch.write("odd.lef", "MACRO sg13g2_mux2_1\n  SIZE 4.81 BY 3.78 ;\nEND sg13g2_mux2_1\n");
    EXPECT_THROW(vialatch::kit_sites(tp, "sg13g2_mux2_1"), vialatch::Error);
    tp.kit_lef = (scratch.folder / "absent.lef").string();
    EXPECT_THROW(vialatch::kit_sites(tp, "sg13g2_mux2_1"), vialatch::Error);
}

// ----------------------------------------------------------------------------
// Conflicts
// ----------------------------------------------------------------------------

// A wall exactly Mn.b from another net's Metal2 passes, one grid step closer
// conflicts, in both orders, against a wall and an access pad alike
TEST(WallConflicts, Metal2AtMnBAndOneStepCloser) {
    const auto& tp = shared_template();
    nm space = tp.rules("Mn_b"), half = tp.rules("Mn_a") / 2;
    Rect wall{2000 - half, 615, 2000 + half, 2265};
    for (bool access : {false, true})
        testsupport::expect_spacing_limit(
            [&](bool swapped, nm gap) {
                Rect beside{wall.x2 + gap, 1000, wall.x2 + gap + 2 * half, 1800};
                std::vector<vialatch::Item> shapes{metal2("X", wall), metal2("D", beside, access)};
                if (swapped) std::swap(shapes[0], shapes[1]);
                return conflicts_of(shapes);
            },
            space, grid(), access ? "access pad" : "wall");
}

// An access pad of the wall's own net on the wall's track is refused too:
// the LEF covers the wall, so the point would not be reachable
TEST(WallConflicts, OwnNetAccessOnTheWallTrackRefused) {
    const auto& tp = shared_template();
    nm half = tp.rules("Mn_a") / 2;
    Rect wall{2000 - half, 615, 2000 + half, 2265};
    Rect pad{2000 - half, 1440 - 145, 2000 + half, 1440 + 145};
    auto model = conflicts_of({metal2("X", wall), metal2("X", pad, true)});
    EXPECT_TRUE(has_clause(model, 0, 1));
    // Two access pads of one pin on one track are alternatives, never a conflict
    Rect above{2000 - half, 1780 - 145, 2000 + half, 1780 + 145};
    auto pads = conflicts_of({metal2("X", pad, true), metal2("X", above, true)});
    EXPECT_FALSE(has_clause(pads, 0, 1));
    EXPECT_EQ(pads.counts.notch_clauses, 0);
}

// Finding W1: on vi_inv_1, a wall of Y on a track conflicts with every
// access point of A on that track within its reach, and with A's points
// held to that track, a wall of Y there leaves no route
TEST(WallConflicts, WallOnAnAccessTrackRefused) {
    const auto& tp = shared_template();
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", tp.kinds);
    Routed r = wall_model(netlist, 3);
    ASSERT_GE(wall_of(r.model, "Y"), 0);

    int refused_tracks = 0;
    for (nm track = tp.track_offset; track < r.geometry.width; track += tp.track_pitch) {
        int wall = variable(r.model, track_name("Y", track));
        ASSERT_GE(wall, 0);
        auto model = r.model;
        int points = 0;
        for (const auto& item : model.items) {
            if (!item.gives_access || item.net != "A") continue;
            if (item.access_x != track) model.logic.clauses.push_back({vialatch::neg(item.var)});
            else if (!item.dropped) ++points;
        }
        if (points < 2) continue;
        model.logic.clauses.push_back({vialatch::pos(wall)});
        auto attempt = vialatch::select_route(model, r.geometry, tp);
        EXPECT_FALSE(attempt.routed) << "track " << track;
        ++refused_tracks;

        // Each Metal2 segment of the wall on this track conflicts with every
        // access point of A on it that lies between its ends
        for (const auto& segment : r.model.items) {
            if (segment.kind != ItemKind::wall || segment.net != "Y" || segment.dropped) continue;
            const auto& piece = segment.pieces.front();
            if (piece.layer != Layer::metal2 || (piece.rect.x1 + piece.rect.x2) / 2 != track) continue;
            for (const auto& point : r.model.items) {
                if (!point.gives_access || point.net != "A" || point.dropped || point.access_x != track) continue;
                if (point.access_y > piece.rect.y1 && point.access_y < piece.rect.y2) {
                    EXPECT_TRUE(has_clause(r.model, segment.var, point.var)) << segment.name << " / " << point.name;
                }
            }
        }
    }
    EXPECT_GE(refused_tracks, 1);
}

// ----------------------------------------------------------------------------
// Routes with walls
// ----------------------------------------------------------------------------

namespace {

// The inverter of a 0.40 um NMOS and a 0.60 um PMOS at 4 sites, walls allowed
vialatch::Netlist narrow_inverter(const Scratch& scratch) {
    return vialatch::read_spice(scratch.write("narrow.spice", inverter("vi_narrow", "0.40", "0.60")), "vi_narrow",
                                shared_template().kinds);
}

// The narrow inverter routed with Y's wall forced on; the route, or none
std::optional<vialatch::RouteAttempt> forced_wall(Routed& r) {
    int wall = wall_of(r.model, "Y");
    if (wall < 0) return std::nullopt;
    r.model.logic.clauses.push_back({vialatch::pos(wall)});
    return vialatch::select_route(r.model, r.geometry, shared_template());
}

}  // namespace

// Finding W2: a wall of a net whose NMOS is 0.40 um wide has its contact on
// row 0.42 only, and its lower Via1 lands on row 0.76, joined to the contact
// by Metal1, never on row 0.42
TEST(WallRoutes, NarrowNmosLandsItsViaOnRow076) {
    Scratch scratch;
    const auto& tp = shared_template();
    auto netlist = narrow_inverter(scratch);
    Routed r = wall_model(netlist, 4);
    nm shift = tp.wall_via_shift();
    EXPECT_EQ(shift, 25);
    for (const auto& item : r.model.items)
        if (item.kind == ItemKind::wall) {
            EXPECT_EQ(item.name.find("Via1 on row 0.420000"), std::string::npos) << item.name;
            for (const auto& p : item.pieces)
                if (p.layer == Layer::via1) {
                    // Between 0.50 and 2.44 um, as the plan's section on pins and access asks
                    EXPECT_GE((p.rect.y1 + p.rect.y2) / 2, 760 - shift) << item.name;
                    EXPECT_LE((p.rect.y1 + p.rect.y2) / 2, 2120 + shift) << item.name;
                }
        }

    // Hold the lower Via1 on row 0.76
    int low = variable(r.model, "Y lower Via1 on row 0.760000");
    ASSERT_GE(low, 0);
    r.model.logic.clauses.push_back({vialatch::pos(low)});
    auto attempt = forced_wall(r);
    ASSERT_TRUE(attempt.has_value());
    ASSERT_TRUE(attempt->routed) << attempt->reason;
    ASSERT_EQ(attempt->route.walls.size(), 1u);
    const auto& w = attempt->route.walls.front();
    EXPECT_EQ(w.net, "Y");
    EXPECT_LE(std::abs(w.low - 760), shift);
    EXPECT_GT(w.high, w.low);
    EXPECT_EQ(attempt->route.wall_proof, "unsat at 0 Metal2 walls");

    // Metal1 of Y joins the NMOS contact on row 0.42 to the Via1 on row 0.76
    bool contact = false, landing = false;
    for (const auto& s : attempt->route.shapes) {
        if (s.net != "Y") continue;
        if (s.layer == Layer::cont && (s.rect.y1 + s.rect.y2) / 2 == 420) contact = true;
        if (s.layer == Layer::metal1 && s.rect.y1 <= w.low && s.rect.y2 >= w.low && s.rect.x1 <= w.x && s.rect.x2 >= w.x)
            landing = true;
    }
    EXPECT_TRUE(contact);
    EXPECT_TRUE(landing);
}

// A cell that routes in Metal1 and poly takes no wall even where walls are
// allowed, and a full run with its kit cell named never allows them
TEST(WallRoutes, MetalOneAndPolyCellGetsNoWall) {
    const auto& tp = shared_template();
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", tp.kinds);
    Routed r = wall_model(netlist, 3);
    ASSERT_GE(wall_of(r.model, "Y"), 0);
    auto attempt = vialatch::select_route(r.model, r.geometry, tp);
    ASSERT_TRUE(attempt.routed) << attempt.reason;
    EXPECT_TRUE(attempt.route.walls.empty());
    EXPECT_EQ(attempt.route.wall_proof, "no Metal2 wall");
    for (const auto& s : attempt.route.shapes) EXPECT_NE(s.layer, Layer::metal2);

    Scratch scratch;
    vialatch::Options options;
    options.template_path = real_template;
    options.schematic = root + "/tests/cases/placement/case_nand2.spice";
    options.cell = "case_nand2";
    options.out_dir = scratch.out().string();
    options.kit_cell = "sg13g2_nand2_1";
    std::ostringstream log, err;
    ASSERT_EQ(vialatch::run(options, log, err), 0) << err.str();
    std::ifstream in(scratch.out() / "solve" / "case_nand2.json");
    json report = json::parse(in);
    EXPECT_EQ(report["kit_cell"]["sites"], 4);
    EXPECT_EQ(report["routing"]["metal2_walls"], 0);
    EXPECT_EQ(report["routing"]["metal2_walls_allowed_because"], "");
    EXPECT_EQ(report["routing"]["stages"].size(), 1u);
    std::ifstream lef(scratch.out() / "lef" / "case_nand2.lef");
    std::string text((std::istreambuf_iterator<char>(lef)), std::istreambuf_iterator<char>());
    EXPECT_EQ(text.find("Metal2"), std::string::npos);
}

// The LEF covers a wall's Metal2 with an obstruction of exactly its shape:
// Mn.a wide, centred on its track, and nothing else on Metal2
TEST(WallRoutes, LefObstructionCoversTheWallOnly) {
    Scratch scratch;
    const auto& tp = shared_template();
    auto netlist = narrow_inverter(scratch);
    Routed r = wall_model(netlist, 4);
    auto attempt = forced_wall(r);
    ASSERT_TRUE(attempt.has_value());
    ASSERT_TRUE(attempt->routed) << attempt->reason;
    ASSERT_EQ(attempt->route.walls.size(), 1u);
    const auto& w = attempt->route.walls.front();

    auto layout = vialatch::transistor_layout(netlist, r.geometry, attempt->route, tp);
    std::string path = (scratch.folder / "vi_narrow.lef").string();
    vialatch::write_lef(layout, tp, path);
    std::ifstream in(path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::size_t at = text.find("    LAYER Metal2 ;\n");
    ASSERT_NE(at, std::string::npos) << text;
    std::istringstream lines(text.substr(at));
    std::string line;
    std::getline(lines, line);
    std::vector<std::vector<double>> rects;
    while (std::getline(lines, line) && line.find("RECT") != std::string::npos) {
        std::istringstream words(line);
        std::string word;
        std::vector<double> v(4);
        words >> word >> v[0] >> v[1] >> v[2] >> v[3];
        rects.push_back(v);
    }
    ASSERT_EQ(rects.size(), 1u);
    nm half = tp.rules("Mn_a") / 2;
    EXPECT_EQ(vialatch::to_nm(rects[0][0]), w.x - half);
    EXPECT_EQ(vialatch::to_nm(rects[0][2]), w.x + half);
    EXPECT_EQ(vialatch::to_nm(rects[0][1]), w.low - tp.metal2_end());
    EXPECT_GE(vialatch::to_nm(rects[0][3]), w.high + tp.metal2_end());
    // Not wider than the track's own Metal2, and inside the cell's height
    EXPECT_LE(vialatch::to_nm(rects[0][2]) - vialatch::to_nm(rects[0][0]), tp.rules("Mn_a"));
    EXPECT_GE(vialatch::to_nm(rects[0][1]), tp.rail_metal2_reach + tp.rules("Mn_b"));
    EXPECT_LE(vialatch::to_nm(rects[0][3]), tp.height - tp.rail_metal2_reach - tp.rules("Mn_b"));
    EXPECT_EQ(std::count(text.begin(), text.end(), '\n') > 0, true);
    EXPECT_EQ(text.find("LAYER Via1"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Run options: a least width, and a wall by the designer's choice
// ----------------------------------------------------------------------------

namespace {

struct Run {
    int status = 0;
    std::string log, err;
    json report;
};

Run generate(const Scratch& scratch, const std::string& schematic, const std::string& name,
             const std::function<void(vialatch::Options&)>& edit) {
    vialatch::Options options;
    options.template_path = real_template;
    options.schematic = schematic;
    options.cell = name;
    options.out_dir = scratch.out().string();
    edit(options);
    std::ostringstream log, err;
    Run out;
    out.status = vialatch::run(options, log, err);
    out.log = log.str();
    out.err = err.str();
    std::ifstream in(scratch.out() / "solve" / (name + ".json"));
    if (in) out.report = json::parse(in);
    return out;
}

}  // namespace

// case_nand2 routes at 4 sites; with a least width of 5 no width under it is
// tried in either stage, and the report says why the cell is wider
TEST(WallRuns, LeastWidthIsTheFirstTried) {
    Scratch scratch;
    auto run = generate(scratch, root + "/tests/cases/placement/case_nand2.spice", "case_nand2",
                        [](vialatch::Options& o) { o.min_sites = 5; o.max_sites = 6; });
    ASSERT_EQ(run.status, 0) << run.err;
    EXPECT_EQ(run.report["sites"], 5);
    EXPECT_EQ(run.report["routing"]["least_width_tried"], 5);
    EXPECT_EQ(run.report["routing"]["widths"].size(), 1u);
    EXPECT_EQ(run.report["routing"]["widths"][0]["sites"], 5);
    EXPECT_EQ(run.report["routing"]["wider_than_placement_because"], "no width under 5 sites was tried (--min-sites)");
}

// A wall named by the designer is drawn even where Metal1 and poly route,
// and a name that is no wall net, or is a supply, fails before any solve
TEST(WallRuns, NamedWallIsDrawnAndABadNameFails) {
    Scratch scratch;
    std::string schematic = root + "/tests/cases/routing/case_wall_inverter.spice";
    auto run = generate(scratch, schematic, "case_wall_inverter", [](vialatch::Options& o) {
        o.max_sites = 6;
        o.forced_walls = {"Y"};
    });
    ASSERT_EQ(run.status, 0) << run.err;
    EXPECT_EQ(run.report["routing"]["metal2_walls"], 1);
    EXPECT_EQ(run.report["routing"]["walls"][0]["net"], "Y");
    EXPECT_EQ(run.report["routing"]["stages"].size(), 2u);
    EXPECT_TRUE(run.report["routing"]["stages"][0]["widths_tried"].empty());

    for (const char* bad : {"A", "VDD", "NOPE"}) {
        Scratch other;
        auto failed = generate(other, schematic, "case_wall_inverter", [&](vialatch::Options& o) {
            o.max_sites = 6;
            o.forced_walls = {bad};
        });
        EXPECT_EQ(failed.status, 1) << bad;
        EXPECT_NE(failed.err.find("--metal2-wall " + std::string(bad) + " names no wall net"), std::string::npos)
            << failed.err;
        EXPECT_FALSE(fs::exists(other.out() / "gds" / "case_wall_inverter.gds"));
    }
}

// With a kit cell named, Metal1 and poly are tried up to its width alone
// (sg13g2_nand2_1, 4 sites, for case_split_stacks, which needs 5 in Metal1
// and poly), and the Metal2 stage then starts at the row span bound (3)
TEST(WallRuns, FirstStageStopsAtTheKitWidth) {
    Scratch scratch;
    json t = template_json();
    t["solver"]["placements_per_width"] = 1;  // one placement a width keeps the test short
    std::string copy = scratch.write("template.json", t.dump(2));
    auto run = generate(scratch, root + "/tests/cases/placement/case_split_stacks.spice", "case_split_stacks",
                        [&](vialatch::Options& o) {
                            o.template_path = copy;
                            o.max_sites = 4;
                            o.kit_cell = "sg13g2_nand2_1";
                        });
    ASSERT_FALSE(run.report.is_null()) << run.err;
    const json& stages = run.report["routing"]["stages"];
    ASSERT_EQ(stages.size(), 2u);
    EXPECT_EQ(stages[0]["widths_tried"], json::array({4}));
    EXPECT_FALSE(stages[0]["metal2_walls_allowed"].get<bool>());
    EXPECT_TRUE(stages[1]["metal2_walls_allowed"].get<bool>());
    ASSERT_FALSE(stages[1]["widths_tried"].empty());
    EXPECT_EQ(stages[1]["widths_tried"][0], run.report["placement"]["with_metal2_walls"]["row_span_bound_sites"]);
    EXPECT_NE(run.report["routing"]["metal2_walls_allowed_because"].get<std::string>().find("the kit cell's width"),
              std::string::npos);
}

// --placements N stands for the template's count in one run: with one
// placement a width, case_one_column_pin is written at 6 sites with 5 sites
// undecided, as with a template whose count is one
TEST(WallRuns, PlacementsOptionStandsForTheCount) {
    Scratch scratch;
    auto run = generate(scratch, root + "/tests/cases/routing/case_one_column_pin.spice", "case_one_column_pin",
                        [](vialatch::Options& o) {
                            o.max_sites = 6;
                            o.placements = 1;
                        });
    ASSERT_EQ(run.status, 0) << run.err;
    EXPECT_EQ(run.report["placements_per_width"], 1);
    EXPECT_EQ(run.report["sites"], 6);
    EXPECT_EQ(run.report["routing"]["undecided_widths"], json::array({5}));
}

// ----------------------------------------------------------------------------
// Placement with walls released
// ----------------------------------------------------------------------------

// A released wall keeps none of the wall rule: case_latch8 needs 8 sites in
// Metal1 and poly and 5 with walls released (its row span bound), and a
// placement drawn at 5 sites releases walls and gives no crossing for them
TEST(WallPlacement, ReleasedWallsLowerTheOptimum) {
    const auto& tp = shared_template();
    auto latch = vialatch::read_spice(root + "/tests/cases/routing/case_latch8.spice", "case_latch8", tp.kinds);
    EXPECT_EQ(vialatch::solve_placement(latch, tp, false).optimum_sites, 8);
    EXPECT_EQ(vialatch::solve_placement(latch, tp, false, vialatch::PlacementScope{0, true}).optimum_sites, 5);

    vialatch::Drawer plain(latch, tp, 5, false);
    EXPECT_FALSE(plain.next().has_value());
    vialatch::Drawer walled(latch, tp, 5, true);
    auto placed = walled.next();
    ASSERT_TRUE(placed.has_value());
    EXPECT_FALSE(placed->released.empty());
    for (const auto& net : placed->released) EXPECT_EQ(placed->crossings.count(net), 0u) << net;
    EXPECT_TRUE(placed->poly_passes.empty());
}
