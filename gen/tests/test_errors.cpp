// ============================================================================
// test_errors.cpp    failed runs: message and no output
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/generator.h"
#include "vialatch/netlist.h"
#include "vialatch/placement.h"
#include "vialatch/template.h"

#include "scratch.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <tuple>
#include <unistd.h>
#include <vector>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

using testsupport::Scratch;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

using testsupport::root;
const std::string real_template = root + "/tech/template.json";

// Cell of the written schematics
const std::string cell = "vi_bad";

json load_json(const std::string& path) {
    std::ifstream in(path);
    return json::parse(in);
}

// Template copy with one change
std::string template_copy(const Scratch& scratch, const json& settings) {
    return scratch.write("template.json", settings.dump(2));
}

std::string kit_rule_path() {
    const char* kit_root = std::getenv("PDK_ROOT");
    return std::string(kit_root ? kit_root : "") +
           "/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
}

// Test cell text
std::string subcircuit(const std::string& ports, const std::string& body) {
    return "* test cell\n.subckt " + cell + " " + ports + "\n" + body + ".ends " + cell + "\n";
}

std::string inverter(const std::string& nmos = "w=0.67u l=0.13u", const std::string& pmos = "w=0.92u l=0.13u") {
    return subcircuit("A Y VDD VSS", "MN0 Y A VSS VSS sg13_lv_nmos " + nmos + "\nMP0 Y A VDD VDD sg13_lv_pmos " +
                                     pmos + "\n");
}

std::vector<fs::path> outputs(const fs::path& out, const std::string& name) {
    return {out / "gds" / (name + ".gds"), out / "lef" / (name + ".lef"), out / "solve" / (name + ".json")};
}

// Stale earlier output
void plant_old_output(const fs::path& out, const std::string& name) {
    for (const auto& file : outputs(out, name)) {
        fs::create_directories(file.parent_path());
        std::ofstream(file) << "old\n";
        ASSERT_TRUE(fs::exists(file));
    }
}

struct Outcome {
    int status = 0;
    std::string log, message;
};

Outcome generate(const Scratch& scratch, const std::string& schematic,
                 const std::string& template_file = real_template, const std::string& name = cell,
                 const std::function<void(vialatch::Options&)>& tweak = {}) {
    vialatch::Options options;
    options.template_path = template_file;
    options.schematic = schematic;
    options.cell = name;
    options.out_dir = scratch.out().string();
    if (tweak) tweak(options);
    std::ostringstream log, message;
    Outcome result;
    result.status = vialatch::run(options, log, message);
    result.log = log.str();
    result.message = message.str();
    return result;
}

// Failed run checks
void expect_failure(const Scratch& scratch, const Outcome& result, const std::string& cause) {
    EXPECT_NE(result.status, 0);
    EXPECT_NE(result.message.find(cause), std::string::npos) << "message: " << result.message;
    for (const auto& file : outputs(scratch.out(), cell)) EXPECT_FALSE(fs::exists(file)) << file;
}

// Cell named first
void expect_cell_failure(const Scratch& scratch, const Outcome& result, const std::string& cause) {
    expect_failure(scratch, result, "vialatch-gen: error: " + cell + ": " + cause);
}

}  // namespace

// ----------------------------------------------------------------------------
// Schematic files
// ----------------------------------------------------------------------------

TEST(RunErrors, MissingSchematic) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    auto result = generate(scratch, (scratch.folder / "absent.spice").string());
    expect_cell_failure(scratch, result, "cannot read the schematic");
}

TEST(RunErrors, TooFewFields) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    auto result = generate(scratch, scratch.write("bad.spice", subcircuit("A Y VDD VSS", "MN0 Y A\n")));
    expect_cell_failure(scratch, result, "the device MN0 has too few fields");

    // Model field missing
    Scratch other;
    std::string second_text = subcircuit("A Y VDD VSS", "MN0 Y A VSS VSS\n");
    auto second_result = generate(other, other.write("bad.spice", second_text));
    expect_cell_failure(other, second_result, "the device MN0 has too few fields");
}

TEST(RunErrors, UnknownModel) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    std::string text = subcircuit("A Y VDD VSS",
                                  "MN0 Y A VSS VSS nokit_nmos w=0.67u l=0.13u\n"
                                  "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    auto result = generate(scratch, scratch.write("bad.spice", text));
    expect_cell_failure(scratch, result, "the device MN0 uses the unknown model 'nokit_nmos'");
}

// ----------------------------------------------------------------------------
// Device sizes
// ----------------------------------------------------------------------------

TEST(RunErrors, WrongLength) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    auto result = generate(scratch, scratch.write("bad.spice", inverter("w=0.67u l=0.15u")));
    expect_cell_failure(scratch, result, "the device MN0 has L = 0.15");
    EXPECT_NE(result.message.find("the template allows only 0.13"), std::string::npos) << result.message;

    // One grid step over
    Scratch other;
    std::string second_text = inverter("w=0.67u l=0.13u", "w=0.92u l=0.135u");
    auto second_result = generate(other, other.write("bad.spice", second_text));
    expect_cell_failure(other, second_result, "the device MP0 has L = 0.135");
}

TEST(RunErrors, TooWideToFold) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    auto result = generate(scratch, scratch.write("bad.spice", inverter("w=5u l=0.13u")));
    expect_cell_failure(scratch, result, "the device MN0 (W = 5.0");
    EXPECT_NE(result.message.find("needs 8 fingers in its band of 0.67"), std::string::npos) << result.message;
    EXPECT_NE(result.message.find("the template allows 4"), std::string::npos) << result.message;

    // Just past four fingers
    Scratch other;
    auto second_result = generate(other, other.write("bad.spice", inverter("w=2.685u l=0.13u")));
    expect_cell_failure(other, second_result, "the device MN0 (W = 2.685");
    EXPECT_NE(second_result.message.find("needs 5 fingers"), std::string::npos) << second_result.message;
}

TEST(RunErrors, FingersOffGrid) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    auto result = generate(scratch, scratch.write("bad.spice", inverter("w=0.683u l=0.13u")));
    expect_cell_failure(scratch, result, "the device MN0 cannot be folded into 2 equal fingers on the 5 nm grid");

    // One grid step over the band
    Scratch other;
    auto second_result = generate(other, other.write("bad.spice", inverter("w=0.675u l=0.13u")));
    expect_cell_failure(other, second_result, "the device MN0 cannot be folded into 2 equal fingers");
}

// ----------------------------------------------------------------------------
// Connectivity
// ----------------------------------------------------------------------------

TEST(RunErrors, FloatingGate) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    std::string text = subcircuit("A Y VDD VSS",
                                  "MN0 Y G VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                  "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    auto result = generate(scratch, scratch.write("bad.spice", text));
    expect_cell_failure(scratch, result, "the gate net G floats");
}

TEST(RunErrors, PortTouchesNoDevice) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    std::string text = subcircuit("A B Y VDD VSS",
                                  "MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                  "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    auto result = generate(scratch, scratch.write("bad.spice", text));
    expect_cell_failure(scratch, result, "the port B touches no device");
}

TEST(RunErrors, UnreadableNetName) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    std::string text = subcircuit("A<0> Y VDD VSS",
                                  "MN0 Y A<0> VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                  "MP0 Y A<0> VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    auto result = generate(scratch, scratch.write("bad.spice", text));
    expect_cell_failure(scratch, result, "cannot parse the port name 'A<0>'");

    // Inside a device line
    Scratch other;
    std::string second_text = subcircuit("A Y VDD VSS",
                                       "MN0 Y A net.1 VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                       "MN1 net.1 A VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                       "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    auto second_result = generate(other, other.write("bad.spice", second_text));
    expect_cell_failure(other, second_result, "cannot parse the net name 'net.1' of MN0");
}

TEST(RunErrors, BodyOnWrongSupply) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    std::string text = subcircuit("A Y VDD VSS",
                                  "MN0 Y A VSS VDD sg13_lv_nmos w=0.67u l=0.13u\n"
                                  "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");
    auto result = generate(scratch, scratch.write("bad.spice", text));
    expect_cell_failure(scratch, result, "the device MN0 has its body on VDD; it must be VSS");

    // PMOS body on ground
    Scratch other;
    std::string second_text = subcircuit("A Y VDD VSS",
                                       "MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                       "MP0 Y A VDD VSS sg13_lv_pmos w=0.92u l=0.13u\n");
    auto second_result = generate(other, other.write("bad.spice", second_text));
    expect_cell_failure(other, second_result, "the device MP0 has its body on VSS; it must be VDD");
}

// ----------------------------------------------------------------------------
// Template limits
// ----------------------------------------------------------------------------

TEST(RunErrors, WiderThanLargestWidth) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    json settings = load_json(real_template);
    settings["solver"]["max_sites"] = 2;
    std::string template_file = template_copy(scratch, settings);
    auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_file);
    expect_cell_failure(scratch, result, "no placement fits within the template's largest width of 2 sites");
}

TEST(RunErrors, LargestWidthJustEnough) {
    // Placement only, no routing
    Scratch scratch;
    json settings = load_json(real_template);
    settings["solver"]["max_sites"] = 3;
    auto cell_template = vialatch::read_template(template_copy(scratch, settings));
    auto netlist = vialatch::read_spice(scratch.write("inv.spice", inverter()), cell, cell_template.kinds);
    EXPECT_EQ(vialatch::solve_placement(netlist, cell_template).optimum_sites, 3);
}

// The target width is routed first and the narrower widths after it, from
// the placement optimum up; the first of them that routes is the routed width
TEST(RunReport, TargetWidthFirstThenTheLeastUp) {
    Scratch scratch;
    auto result = generate(scratch, root + "/cells/vi_tie.spice", real_template, "vi_tie",
                           [](vialatch::Options& o) { o.target_sites = 6; });
    ASSERT_EQ(result.status, 0) << result.message;
    json report = load_json((scratch.out() / "solve" / "vi_tie.json").string());
    EXPECT_EQ(report["routing"]["target_sites"], 6);
    ASSERT_EQ(report["routing"]["widths"].size(), 2u);
    EXPECT_EQ(report["routing"]["widths"][0]["sites"], 6);
    EXPECT_EQ(report["routing"]["widths"][0]["status"], "routed");
    EXPECT_EQ(report["routing"]["widths"][1]["sites"], 4);
    EXPECT_EQ(report["routing"]["routed_sites"], 4);
    EXPECT_EQ(report["sites"], 4);
}

TEST(RunReport, KitCellWidthIsTheTarget) {
    Scratch scratch;
    auto result = generate(scratch, root + "/cells/vi_inv_1.spice", real_template, "vi_inv_1",
                           [](vialatch::Options& o) { o.kit_cell = "sg13g2_inv_1"; });
    ASSERT_EQ(result.status, 0) << result.message;
    json report = load_json((scratch.out() / "solve" / "vi_inv_1.json").string());
    EXPECT_EQ(report["kit_cell"]["sites"], 3);
    EXPECT_EQ(report["routing"]["target_sites"], 3);
    EXPECT_NE(report["routing"]["target_from"].get<std::string>().find("sg13g2_inv_1"), std::string::npos);
    EXPECT_EQ(report["routing"]["routed_sites"], 3);
    EXPECT_TRUE(report["routing"]["wire_length_proved"].get<bool>());
    EXPECT_EQ(report["access_points"]["A"].size() + 0, 2u);
    EXPECT_EQ(report["access_points"]["Y"].size() + 0, 2u);
}

// A width whose count of drawn placements ran out with placements left is
// undecided: the cell is written at the width that routed, and the report
// names the width below it
TEST(RunReport, UndecidedWidthWithOnePlacement) {
    Scratch scratch;
    json settings = load_json(real_template);
    settings["solver"]["placements_per_width"] = 1;
    settings["solver"]["max_sites"] = 6;
    std::string template_file = template_copy(scratch, settings);
    std::string name = "case_split_stacks";
    auto result = generate(scratch, root + "/tests/cases/placement/" + name + ".spice", template_file, name);
    ASSERT_EQ(result.status, 0) << result.message;
    json report = load_json((scratch.out() / "solve" / (name + ".json")).string());
    EXPECT_EQ(report["placement"]["optimum_sites"], 3);
    int routed = report["routing"]["routed_sites"].get<int>();
    ASSERT_GT(routed, 3);
    EXPECT_EQ(report["routing"]["undecided_widths_below"].front(), 3);
    const json& first_below = report["routing"]["widths"][1];
    EXPECT_EQ(first_below["sites"], 3);
    EXPECT_EQ(first_below["status"], "undecided");
    EXPECT_TRUE(first_below["placements_left"].get<bool>());
    EXPECT_NE(result.log.find("undecided widths below the routed width: 3"), std::string::npos) << result.log;
}

// ----------------------------------------------------------------------------
// Kit and template files
// ----------------------------------------------------------------------------

TEST(RunErrors, MissingKitRule) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    json rules = load_json(kit_rule_path());
    ASSERT_TRUE(rules["drc_rules"].contains("Cnt_f"));
    rules["drc_rules"].erase("Cnt_f");
    std::string rule_path = scratch.write("rules.json", rules.dump(1));
    json settings = load_json(real_template);
    settings["kit"]["rules"] = rule_path;
    std::string template_file = template_copy(scratch, settings);
    auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_file);
    expect_failure(scratch, result, "the kit rule file " + rule_path + " has no rule Cnt_f");
}

TEST(RunErrors, UnchangedKitRuleCopyReads) {
    Scratch scratch;
    json rules = load_json(kit_rule_path());
    std::string rule_path = scratch.write("rules.json", rules.dump(1));
    json settings = load_json(real_template);
    settings["kit"]["rules"] = rule_path;
    auto cell_template = vialatch::read_template(template_copy(scratch, settings));
    EXPECT_EQ(cell_template.rules("Cnt_f"), 110);
    EXPECT_EQ(cell_template.rules.path, rule_path);
}

TEST(RunErrors, UnknownLayerFile) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    json settings = load_json(real_template);
    std::string layers = (scratch.folder / "nokit.lyp").string();
    settings["kit"]["layers"] = layers;
    auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_copy(scratch, settings));
    expect_failure(scratch, result, "cannot read the kit layer file " + layers);
}

TEST(RunErrors, MissingTemplate) {
    Scratch scratch;
    plant_old_output(scratch.out(), cell);
    std::string template_file = (scratch.folder / "absent.json").string();
    auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_file);
    expect_failure(scratch, result, "cannot read the template " + template_file);
}

TEST(RunErrors, TemplateErrorsNameTheCell) {
    // Missing rule
    {
        Scratch scratch;
        json rules = load_json(kit_rule_path());
        rules["drc_rules"].erase("Cnt_f");
        json settings = load_json(real_template);
        settings["kit"]["rules"] = scratch.write("rules.json", rules.dump(1));
        auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_copy(scratch, settings));
        expect_cell_failure(scratch, result, "the kit rule file");
    }
    // Missing layer file
    {
        Scratch scratch;
        json settings = load_json(real_template);
        settings["kit"]["layers"] = (scratch.folder / "nokit.lyp").string();
        auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_copy(scratch, settings));
        expect_cell_failure(scratch, result, "cannot read the kit layer file");
    }
    // Missing template
    {
        Scratch scratch;
        std::string template_file = (scratch.folder / "absent.json").string();
        auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_file);
        expect_cell_failure(scratch, result, "cannot read the template");
    }
}

// A cell that routes at no width leaves no layout, and its report gives each
// width tried with the nets of the routing cores
TEST(RunReport, UnroutedCellWritesItsReportOnly) {
    Scratch scratch;
    std::string name = "case_split_stacks";
    plant_old_output(scratch.out(), name);
    json settings = load_json(real_template);
    settings["solver"]["max_sites"] = 3;
    settings["solver"]["rounds"] = 1;
    auto result = generate(scratch, root + "/tests/cases/placement/" + name + ".spice", template_copy(scratch, settings), name);
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.message.find(name + ": the cell does not route at any width from 3 to 3 sites"), std::string::npos)
        << result.message;
    auto files = outputs(scratch.out(), name);
    EXPECT_FALSE(fs::exists(files[0]));
    EXPECT_FALSE(fs::exists(files[1]));
    ASSERT_TRUE(fs::exists(files[2]));
    json report = load_json(files[2].string());
    EXPECT_TRUE(report["routing"]["routed_sites"].is_null());
    ASSERT_EQ(report["routing"]["widths"].size(), 1u);
    const json& width = report["routing"]["widths"][0];
    EXPECT_EQ(width["sites"], 3);
    EXPECT_NE(width["status"], "routed");
    EXPECT_FALSE(width["failing_nets"].empty());
    ASSERT_FALSE(report["routing"]["attempts"].empty());
    const json& attempt = report["routing"]["attempts"][0];
    EXPECT_GT(attempt["grid"]["nodes"].get<int>(), 0);
    EXPECT_GT(attempt["candidates"].get<int>(), 0);
}

TEST(RunErrors, ReachAndPolyWeight) {
    for (const auto& [key, bad, good] : std::vector<std::tuple<std::string, double, double>>{
             {"reach_margin", -0.005, 0.0}, {"poly_weight", 0.99, 1.0}}) {
        Scratch scratch;
        json settings = load_json(real_template);
        settings["solver"][key] = bad;
        auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_copy(scratch, settings));
        expect_cell_failure(scratch, result, "the template's solver." + key);

        Scratch fine;
        settings["solver"][key] = good;
        auto cell_template = vialatch::read_template(template_copy(fine, settings));
        EXPECT_EQ(cell_template.solver.max_sites, 24) << key;
    }
}

// Counts of the drawing and the router: the least value of each reads, one
// under it fails, and a missing or garbled value fails
TEST(RunErrors, SolverCounts) {
    for (const auto& [key, least] : std::vector<std::pair<std::string, int>>{{"placements_per_width", 1},
                                                                             {"span_steps", 1},
                                                                             {"candidates_per_net", 1},
                                                                             {"candidates_per_round", 1},
                                                                             {"rounds", 1},
                                                                             {"fill_passes", 0}}) {
        for (int value : {least - 1, least}) {
            Scratch scratch;
            json settings = load_json(real_template);
            settings["solver"][key] = value;
            settings["solver"]["max_sites"] = 3;
            auto result = generate(scratch, scratch.write("inv.spice", inverter()), template_copy(scratch, settings));
            if (value == least) EXPECT_EQ(result.message.find("the template's solver." + key), std::string::npos) << result.message;
            else expect_cell_failure(scratch, result, "the template's solver." + key + " is under " + std::to_string(least));
        }
        Scratch missing;
        json settings = load_json(real_template);
        settings["solver"].erase(key);
        auto result = generate(missing, missing.write("inv.spice", inverter()), template_copy(missing, settings));
        expect_cell_failure(missing, result, "the template has no solver." + key);

        Scratch garbled;
        settings = load_json(real_template);
        settings["solver"][key] = "eight";
        result = generate(garbled, garbled.write("inv.spice", inverter()), template_copy(garbled, settings));
        expect_failure(garbled, result, "has a value of the wrong type");
    }
}

// ----------------------------------------------------------------------------
// Fill cell
// ----------------------------------------------------------------------------

TEST(RunErrors, FillCellWritesAllOutputs) {
    Scratch scratch;
    auto result = generate(scratch, root + "/cells/vi_fill_1.spice", real_template, "vi_fill_1");
    EXPECT_EQ(result.status, 0) << result.message;
    EXPECT_TRUE(result.message.empty()) << result.message;
    for (const auto& file : outputs(scratch.out(), "vi_fill_1")) {
        EXPECT_TRUE(fs::exists(file)) << file;
        EXPECT_GT(fs::file_size(file), 0u) << file;
    }
    json report = load_json((scratch.out() / "solve" / "vi_fill_1.json").string());
    EXPECT_EQ(report["cell"], "vi_fill_1");
    EXPECT_EQ(report["sites"], 1);
}
