// ============================================================================
// test_placement.cpp    folding, pitches and optimum row widths
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/router.h"
#include "vialatch/template.h"

#include "scratch.h"
#include "templates.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <functional>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

namespace fs = std::filesystem;
using json = nlohmann::json;
using vialatch::nm;

namespace {

using testsupport::Scratch;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

using testsupport::root;

using testsupport::shared_template;

vialatch::Netlist parse(const Scratch& scratch, const std::string& cell, const std::string& ports,
                        const std::string& body) {
    std::string text = ".subckt " + cell + " " + ports + "\n" + body + ".ends " + cell + "\n";
    return vialatch::read_spice(scratch.write(cell + ".spice", text), cell, shared_template().kinds);
}

// Least sites that hold a width
int sites_for(nm width, nm site) { return static_cast<int>((width + site - 1) / site); }

// One device, for folding
vialatch::Netlist single(bool pmos, nm width) {
    vialatch::Netlist netlist;
    netlist.cell = "vi_fold";
    netlist.ports = {"A", "Y", "VDD", "VSS"};
    vialatch::Device device;
    device.name = pmos ? "MP0" : "MN0";
    device.pmos = pmos;
    device.drain = "Y";
    device.gate = "A";
    device.source = pmos ? "VDD" : "VSS";
    device.body = device.source;
    device.width = width;
    device.length = 130;
    netlist.devices.push_back(device);
    return netlist;
}

}  // namespace

// ----------------------------------------------------------------------------
// Pitches
// ----------------------------------------------------------------------------

TEST(Pitches, FromKitRules) {
    const auto& cell_template = shared_template();
    // Cnt.f 0.11, Cnt.a 0.16, Cnt.c 0.07, Act.b 0.21, Gat.b 0.18, L 0.13
    EXPECT_EQ(cell_template.gate_length(), 130);
    EXPECT_EQ(cell_template.end_extension(), 110 + 160 + 70);
    auto pitch = vialatch::pitches(cell_template);
    EXPECT_EQ(pitch.contacted, 130 + 2 * 110 + 160);
    EXPECT_EQ(pitch.plain, 130 + 180);
    EXPECT_EQ(pitch.broken, 130 + 2 * 340 + 210);
    EXPECT_EQ(pitch.edge, 105 + 340 + 65);
    EXPECT_EQ(pitch.contacted, 510);
    EXPECT_EQ(pitch.plain, 310);
    EXPECT_EQ(pitch.broken, 1020);
    EXPECT_EQ(pitch.edge, 510);
}

// ----------------------------------------------------------------------------
// Diffusion breaks
// ----------------------------------------------------------------------------

TEST(PlacementWidth, TwoContactedPairsWithBreakNeedSevenSites) {
    // Two contacted pairs, one row
    Scratch scratch;
    auto netlist = parse(scratch, "vi_pairs", "P Q R S T U A B C D VDD VSS",
                         "MN0 P A Q VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MN1 P B R VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MN2 S C T VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MN3 S D U VSS sg13_lv_nmos w=0.67u l=0.13u\n");
    const auto& cell_template = shared_template();
    auto pitch = vialatch::pitches(cell_template);

    // Contacted end: 0.105 + 0.34 + 0.065 = 0.51 um; break 0.13 + 2 * 0.34 + 0.21 = 1.02 um
    nm width = 2 * pitch.edge + 2 * pitch.contacted + pitch.broken;
    EXPECT_EQ(width, 510 + 510 + 510 + 1020 + 510);
    EXPECT_EQ(width, 3060);

    // Act.c ends: 0.105 + 0.23 + 0.065 = 0.40 um; break 0.13 + 2 * 0.23 + 0.21 = 0.80 um
    nm activ_end = cell_template.rules("Act_c");
    nm edge_activ = cell_template.activ_keepout() + activ_end + cell_template.gate_length() / 2;
    nm broken_activ = cell_template.gate_length() + 2 * activ_end + cell_template.rules("Act_b");
    nm width_activ = 2 * edge_activ + 2 * pitch.contacted + broken_activ;
    EXPECT_EQ(width_activ, 400 + 510 + 510 + 800 + 400);

    // 3.06 um needs 7 sites of 0.48 um; 2.62 um would fit in 6
    EXPECT_EQ(sites_for(width, cell_template.site_width), 7);
    EXPECT_EQ(sites_for(width_activ, cell_template.site_width), 6);

    auto solve = vialatch::solve_placement(netlist, cell_template);
    EXPECT_EQ(solve.optimum_sites, 7);
    EXPECT_EQ(solve.proof, "unsat at 6 sites");
    ASSERT_FALSE(solve.candidates.empty());

    // Drawn placements are not packed, but each keeps its row ends inside 7 sites
    for (const auto& candidate : solve.candidates) {
        nm right = 0;
        for (const auto& finger : candidate.fingers) right = std::max(right, finger.x + pitch.edge);
        EXPECT_GE(right, width);
        EXPECT_LE(right, 7 * cell_template.site_width);
    }
}

TEST(PlacementWidth, TwoUnsharedPairsNeedFiveSites) {
    // All terminals are ports
    Scratch scratch;
    auto netlist = parse(scratch, "vi_apart", "D0 S0 D1 S1 E0 T0 E1 T1 G0 G1 VDD VSS",
                         "MN0 D0 G0 S0 VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MN1 D1 G1 S1 VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MP0 E0 G0 T0 VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                         "MP1 E1 G1 T1 VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    const auto& cell_template = shared_template();
    auto pitch = vialatch::pitches(cell_template);

    // 0.51 + 1.02 + 0.51 = 2.04 um, 5 sites; Act.c ends give 1.60 um, 4 sites
    nm width = 2 * pitch.edge + pitch.broken;
    EXPECT_EQ(width, 2040);
    EXPECT_EQ(sites_for(width, cell_template.site_width), 5);

    auto solve = vialatch::solve_placement(netlist, cell_template);
    EXPECT_EQ(solve.optimum_sites, 5);
    EXPECT_EQ(solve.proof, "unsat at 4 sites");
}

TEST(PlacementWidth, SharedTerminalNeedsNoBreak) {
    // Shared drains, no break
    Scratch scratch;
    auto netlist = parse(scratch, "vi_joined", "Y A B VDD VSS",
                         "MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MN1 Y B VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                         "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                         "MP1 Y B VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    const auto& cell_template = shared_template();
    auto pitch = vialatch::pitches(cell_template);
    // 0.51 + 0.51 + 0.51 = 1.53 um, 4 sites
    EXPECT_EQ(sites_for(2 * pitch.edge + pitch.contacted, cell_template.site_width), 4);
    EXPECT_EQ(vialatch::solve_placement(netlist, cell_template).optimum_sites, 4);
}

// ----------------------------------------------------------------------------
// Orders
// ----------------------------------------------------------------------------

TEST(PlacementWidth, PermutedLinesGiveSameWidth) {
    Scratch scratch;
    const std::string lines[] = {
        "MN0 Y A n1 VSS sg13_lv_nmos w=0.67u l=0.13u\n",
        "MN1 n1 B VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n",
        "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n",
        "MP1 Y B VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n",
    };
    auto first = parse(scratch, "vi_nand", "A B Y VDD VSS", lines[0] + lines[1] + lines[2] + lines[3]);
    auto second = parse(scratch, "vi_nand", "A B Y VDD VSS", lines[3] + lines[1] + lines[2] + lines[0]);
    ASSERT_EQ(second.devices[0].name, "MP1");

    const auto& cell_template = shared_template();
    auto first_solve = vialatch::solve_placement(first, cell_template);
    auto second_solve = vialatch::solve_placement(second, cell_template);
    EXPECT_EQ(first_solve.optimum_sites, second_solve.optimum_sites);
    EXPECT_EQ(first_solve.proof, second_solve.proof);

    // 0.51 + 0.51 + 0.51 = 1.53 um, 4 sites
    EXPECT_EQ(first_solve.optimum_sites, 4);
    EXPECT_FALSE(first_solve.candidates.empty());
    EXPECT_FALSE(second_solve.candidates.empty());
}

TEST(PlacementWidth, SolveIsRepeatable) {
    auto netlist = vialatch::read_spice(root + "/cells/vi_tie.spice", "vi_tie", shared_template().kinds);
    auto first_solve = vialatch::solve_placement(netlist, shared_template());
    auto second_solve = vialatch::solve_placement(netlist, shared_template());
    ASSERT_EQ(first_solve.candidates.size(), second_solve.candidates.size());
    for (std::size_t candidate = 0; candidate < first_solve.candidates.size(); ++candidate)
        for (std::size_t index = 0; index < first_solve.candidates[candidate].fingers.size(); ++index) {
            const auto& left = first_solve.candidates[candidate].fingers[index];
            const auto& right = second_solve.candidates[candidate].fingers[index];
            EXPECT_EQ(left.x, right.x);
            EXPECT_EQ(left.flip, right.flip);
        }
}

// ----------------------------------------------------------------------------
// Real cells
// ----------------------------------------------------------------------------

TEST(PlacementWidth, InverterThreeSites) {
    const auto& cell_template = shared_template();
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", cell_template.kinds);
    auto solve = vialatch::solve_placement(netlist, cell_template);
    EXPECT_EQ(solve.optimum_sites, 3);
    EXPECT_EQ(solve.proof, "unsat at 2 sites");
    EXPECT_FALSE(solve.candidates.empty());

    // Optimum and one under
    EXPECT_FALSE(vialatch::solve_placement(netlist, cell_template, 3).candidates.empty());
    EXPECT_TRUE(vialatch::solve_placement(netlist, cell_template, 2).candidates.empty());
}

TEST(PlacementWidth, TieFourSites) {
    const auto& cell_template = shared_template();
    auto netlist = vialatch::read_spice(root + "/cells/vi_tie.spice", "vi_tie", cell_template.kinds);
    auto solve = vialatch::solve_placement(netlist, cell_template);
    EXPECT_EQ(solve.optimum_sites, 4);
    EXPECT_EQ(solve.proof, "unsat at 3 sites");
}

// ----------------------------------------------------------------------------
// Solver counts
// ----------------------------------------------------------------------------

TEST(PlacementWidth, ExhaustedCountFails) {
    Scratch scratch;
    json settings;
    {
        std::ifstream in(root + "/tech/template.json");
        settings = json::parse(in);
    }
    settings["solver"]["rlimit_placement"] = 1;
    std::string path = scratch.write("template.json", settings.dump(2));
    auto cell_template = vialatch::read_template(path);
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", cell_template.kinds);
    try {
        vialatch::solve_placement(netlist, cell_template);
        FAIL() << "no error";
    } catch (const vialatch::Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.rfind("vi_inv_1: ", 0), 0u) << message;
        EXPECT_NE(message.find("stage placement width"), std::string::npos) << message;
        EXPECT_NE(message.find("rlimit 1"), std::string::npos) << message;
        EXPECT_NE(message.find("count "), std::string::npos) << message;
    }
}

// ----------------------------------------------------------------------------
// Folding
// ----------------------------------------------------------------------------

TEST(Fold, PmosIntoTwoFingers) {
    auto fingers = vialatch::fold(single(true, 1840), shared_template());
    ASSERT_EQ(fingers.size(), 2u);
    for (const auto& finger : fingers) {
        EXPECT_EQ(finger.width, 920);
        EXPECT_TRUE(finger.pmos);
        EXPECT_EQ(finger.device, 0);
        EXPECT_EQ(finger.gate, "A");
    }
    EXPECT_EQ(fingers[0].name, "MP0_f0");
    EXPECT_EQ(fingers[1].name, "MP0_f1");
}

TEST(Fold, NmosBandLimit) {
    const auto& cell_template = shared_template();
    ASSERT_EQ(cell_template.band_limit(false), 670);

    // At the band: one finger
    auto at = vialatch::fold(single(false, 670), cell_template);
    ASSERT_EQ(at.size(), 1u);
    EXPECT_EQ(at[0].width, 670);
    EXPECT_EQ(at[0].name, "MN0");

    // One step over, off grid
    EXPECT_THROW(vialatch::fold(single(false, 675), cell_template), vialatch::Error);

    // Two steps over, on grid
    auto over = vialatch::fold(single(false, 680), cell_template);
    ASSERT_EQ(over.size(), 2u);
    EXPECT_EQ(over[0].width, 340);
    EXPECT_EQ(over[1].width, 340);
}

TEST(Fold, PmosBandLimit) {
    const auto& cell_template = shared_template();
    ASSERT_EQ(cell_template.band_limit(true), 1070);
    EXPECT_EQ(vialatch::fold(single(true, 1070), cell_template).size(), 1u);
    EXPECT_THROW(vialatch::fold(single(true, 1075), cell_template), vialatch::Error);
    auto over = vialatch::fold(single(true, 1080), cell_template);
    ASSERT_EQ(over.size(), 2u);
    EXPECT_EQ(over[0].width, 540);
}

TEST(Fold, OffGridMessage) {
    try {
        vialatch::fold(single(false, 683), shared_template());
        FAIL() << "no error";
    } catch (const vialatch::Error& error) {
        EXPECT_NE(std::string(error.what()).find("vi_fold: the device MN0 cannot be folded into 2 equal fingers"),
                  std::string::npos)
            << error.what();
    }
}

TEST(Fold, FingerCountLimit) {
    const auto& cell_template = shared_template();
    ASSERT_EQ(cell_template.solver.max_fingers, 4);

    // Four full fingers
    auto at = vialatch::fold(single(false, 4 * 670), cell_template);
    ASSERT_EQ(at.size(), 4u);
    EXPECT_EQ(at[3].name, "MN0_f3");

    // One grid step over needs a fifth
    try {
        vialatch::fold(single(false, 4 * 670 + 5), cell_template);
        FAIL() << "no error";
    } catch (const vialatch::Error& error) {
        EXPECT_NE(std::string(error.what()).find("needs 5 fingers"), std::string::npos) << error.what();
    }
}

// ----------------------------------------------------------------------------
// Pitch rules alone, split columns and breaks of one net
// ----------------------------------------------------------------------------

namespace {

using testsupport::edited_template;

// Sites of 10 nm, so that a width reads in nanometres
vialatch::Template fine_template(const Scratch& scratch) {
    return edited_template(scratch, [](json& t) {
        t["site"]["width"] = 0.01;
        t["solver"]["max_sites"] = 600;
    });
}

// Input inverters of a latch sharing both supplies: [GN, G, VSS, D, DN]
const std::string inverter_pair = "MN0 GN G VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                  "MP0 GN G VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                  "MN1 DN D VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                  "MP1 DN D VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n";

// Stacks of four different gates
std::string split_stacks(const std::string& nmos, const std::string& pmos) {
    return "MN0 Y A n1 VSS sg13_lv_nmos w=" + nmos + " l=0.13u\n" + "MN1 n1 B VSS VSS sg13_lv_nmos w=" + nmos +
           " l=0.13u\n" + "MP0 Y C n2 VDD sg13_lv_pmos w=" + pmos + " l=0.13u\n" +
           "MP1 n2 D VDD VDD sg13_lv_pmos w=" + pmos + " l=0.13u\n";
}

bool has_split_column(const vialatch::Placement& placed) {
    for (const auto& a : placed.fingers)
        for (const auto& b : placed.fingers)
            if (!a.pmos && b.pmos && a.x == b.x && a.gate != b.gate) return true;
    return false;
}

}  // namespace

TEST(PlacementPitches, InputInverterPairTakesThePitchesAlone) {
    Scratch scratch;
    auto fine = fine_template(scratch);
    auto netlist = vialatch::read_spice(scratch.write("pair.spice", ".subckt vi_pair G D GN DN VDD VSS\n" +
                                                                        inverter_pair + ".ends vi_pair\n"),
                                        "vi_pair", fine.kinds);

    // Edge to gate 0.105 + 0.34 + 0.065 = 0.51, gate to gate over the shared
    // contacted VSS 0.51, and 0.51 at the right end: 1.53 um
    auto solve = vialatch::solve_placement(netlist, fine);
    EXPECT_EQ(solve.optimum_sites, 153);
    EXPECT_EQ(solve.proof, "unsat at 152 sites");
}

TEST(PlacementPitches, RoutingCasesAtTheirPitchOptimum) {
    // The placement holds no routing rule, so these are the enumerator's widths
    const auto& tp = shared_template();
    auto width = [&](const std::string& folder, const std::string& cell) {
        auto netlist = vialatch::read_spice(root + "/tests/cases/" + folder + "/" + cell + ".spice", cell, tp.kinds);
        return vialatch::solve_placement(netlist, tp, false).optimum_sites;
    };
    EXPECT_EQ(width("routing", "case_latch8"), 5);
    EXPECT_EQ(width("routing", "case_mux2_tg"), 6);
    EXPECT_EQ(width("placement", "case_aoi22"), 6);
}

TEST(PlacementSplitColumns, AllowedWhateverThePadsNeed) {
    // A split column needs only the template's cut in the gap, so the stacks
    // place at 3 sites at both sizes, with a split column in every placement
    Scratch scratch;
    const auto& tp = shared_template();
    auto narrow = parse(scratch, "vi_split_narrow", "A B C D Y VDD VSS", split_stacks("0.40u", "0.60u"));
    auto wide = parse(scratch, "vi_split_wide", "A B C D Y VDD VSS", split_stacks("0.67u", "0.92u"));
    auto narrow_solve = vialatch::solve_placement(narrow, tp);
    auto wide_solve = vialatch::solve_placement(wide, tp);
    EXPECT_EQ(narrow_solve.optimum_sites, 3);
    EXPECT_EQ(wide_solve.optimum_sites, 3);
    ASSERT_FALSE(wide_solve.candidates.empty());
    for (const auto& placed : wide_solve.candidates) EXPECT_TRUE(has_split_column(placed));
}

TEST(PlacementDrawing, FewerSplitColumnsFirst) {
    Scratch scratch;
    auto tp = edited_template(scratch, [](json& t) { t["solver"]["placements_per_width"] = 1000; });
    auto netlist = parse(scratch, "vi_split", "A B C D Y VDD VSS", split_stacks("0.40u", "0.60u"));
    vialatch::Drawer drawer(netlist, tp, 5);
    int last = 0, count = 0;
    bool none = false, some = false;
    while (auto placed = drawer.next()) {
        EXPECT_GE(placed->splits, last) << "placement " << count;
        last = placed->splits;
        none = none || placed->splits == 0;
        some = some || placed->splits > 0;
        ++count;
    }
    EXPECT_TRUE(none);
    EXPECT_TRUE(some);
}

TEST(PlacementBreaks, BreakBetweenNeighboursOfOneNet) {
    // The two PMOS of the NAND share Y or VDD at 4 sites; with room to spare
    // a placement breaks the diffusion between them, and its geometry gives
    // each side its own terminal, while the optimum stays 4 sites
    Scratch scratch;
    auto tp = edited_template(scratch, [](json& t) { t["solver"]["placements_per_width"] = 1000; });
    auto netlist = vialatch::read_spice(root + "/tests/cases/placement/case_nand2.spice", "case_nand2", tp.kinds);
    EXPECT_EQ(vialatch::solve_placement(netlist, tp, false).optimum_sites, 4);

    vialatch::Drawer tight(netlist, tp, 4);
    while (auto placed = tight.next())
        for (const auto& f : placed->fingers) EXPECT_FALSE(f.cut);

    vialatch::Drawer roomy(netlist, tp, 6);
    bool found = false;
    while (auto placed = roomy.next()) {
        for (const auto& f : placed->fingers) {
            if (!f.cut) continue;
            found = true;
            auto geometry = vialatch::derive_geometry(netlist, *placed, 0, tp);
            const std::string& net = f.right();
            int count = 0;
            for (const auto& t : geometry.terminals) count += t.net == net && t.pmos == f.pmos;
            EXPECT_GE(count, 2) << net;
        }
        if (found) break;
    }
    EXPECT_TRUE(found);
}

// ----------------------------------------------------------------------------
// Drawn placements
// ----------------------------------------------------------------------------

TEST(PlacementDrawing, DrawsDistinctPlacementsUntilNoneIsLeft) {
    Scratch scratch;
    auto tp = edited_template(scratch, [](json& t) { t["solver"]["placements_per_width"] = 1000; });
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", tp.kinds);
    vialatch::Drawer drawer(netlist, tp, 3);
    std::vector<vialatch::Placement> drawn;
    while (auto placed = drawer.next()) drawn.push_back(*placed);
    EXPECT_TRUE(drawer.exhausted());
    ASSERT_GE(drawn.size(), 2u);
    for (std::size_t a = 0; a < drawn.size(); ++a)
        for (std::size_t b = a + 1; b < drawn.size(); ++b) {
            bool same = true;
            for (std::size_t i = 0; i < drawn[a].fingers.size(); ++i) {
                const auto& p = drawn[a].fingers[i];
                const auto& q = drawn[b].fingers[i];
                same = same && p.pos == q.pos && p.flip == q.flip;
            }
            same = same && (drawn[a].fingers[0].x == drawn[a].fingers[1].x) == (drawn[b].fingers[0].x == drawn[b].fingers[1].x) &&
                   (drawn[a].fingers[0].x < drawn[a].fingers[1].x) == (drawn[b].fingers[0].x < drawn[b].fingers[1].x);
            EXPECT_FALSE(same) << a << " " << b;
        }
}

TEST(PlacementDrawing, NoPlacementAtOneSiteBelowTheOptimum) {
    const auto& tp = shared_template();
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", tp.kinds);
    vialatch::Drawer drawer(netlist, tp, 2);
    EXPECT_FALSE(drawer.next().has_value());
    EXPECT_TRUE(drawer.exhausted());
}
