// ============================================================================
// test_enumerate.cpp    enumerator widths, verdicts and refusals
// ============================================================================

#include "enumerate.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using json = nlohmann::json;
using namespace vialatch_enum;

namespace {

// ============================================================================
// Helpers
// ============================================================================

const std::string root = VIALATCH_ENUM_ROOT;
const std::string template_path = root + "/tech/template.json";
const std::string cell = "vi_probe";

// Temporary folder, removed afterwards
class Folder {
public:
    Folder() {
        std::string pattern = (fs::temp_directory_path() / "vialatch-enum-XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temporary folder");
        path_ = pattern;
    }
    ~Folder() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    Folder(const Folder&) = delete;
    Folder& operator=(const Folder&) = delete;

    std::string write(const std::string& name, const std::string& text) const {
        const fs::path file = path_ / name;
        std::ofstream(file) << text;
        return file.string();
    }
    std::string at(const std::string& name) const { return (path_ / name).string(); }

private:
    fs::path path_;
};

const Kit& kit() {
    static const Kit loaded = read_template(template_path);
    return loaded;
}

std::string subcircuit(const std::string& ports, const std::string& body) {
    return "* probe cell\n.subckt " + cell + " " + ports + "\n" + body + ".ends " + cell + "\n";
}

// One NMOS with the given model and sizes
std::string single(const std::string& rest) { return subcircuit("A Y VDD VSS", "MN0 Y A VSS VSS " + rest + "\n"); }

Enumeration enumerate_text(const std::string& text) {
    std::istringstream in(text);
    return enumerate(parse_schematic(in, cell, kit()), kit());
}

int least_sites(const std::string& text) { return enumerate_text(text).sites; }

int least_sites_of_file(const std::string& name) {
    const std::string path = root + "/cells/" + name + ".spice";
    return enumerate(read_schematic(path, name, kit()), kit()).sites;
}

struct Outcome {
    int status = 0;
    std::string out, err;
};

Outcome invoke(const std::vector<std::string>& arguments) {
    std::ostringstream out, err;
    Outcome result;
    result.status = run(arguments, out, err);
    result.out = out.str();
    result.err = err.str();
    return result;
}

Outcome check(const std::string& schematic, const std::string& report, const std::string& settings = template_path) {
    return invoke({"--template", settings, "--schematic", schematic, "--cell", cell, "--report", report});
}

std::string report_text(int sites) {
    json report = {{"cell", cell}, {"placement", {{"optimum_sites", sites}}}};
    return report.dump(2);
}

void expect_error(const Outcome& result, const std::string& cause) {
    EXPECT_EQ(result.status, 2) << result.out << result.err;
    EXPECT_NE(result.err.find("vialatch-enum: error: " + cell + ": "), std::string::npos) << result.err;
    EXPECT_NE(result.err.find(cause), std::string::npos) << result.err;
    EXPECT_EQ(result.out, "");
}

// ============================================================================
// Probe cells
// ============================================================================

// Two NMOS pairs, each sharing a port drain
const std::string pairs_lines[] = {
    "MN0 P A Q VSS sg13_lv_nmos w=0.30u l=0.13u\n",
    "MN1 P B R VSS sg13_lv_nmos w=0.30u l=0.13u\n",
    "MN2 S C T VSS sg13_lv_nmos w=0.30u l=0.13u\n",
    "MN3 S D U VSS sg13_lv_nmos w=0.30u l=0.13u\n",
};
const std::string pairs_ports = "A B C D P Q R S T U VDD VSS";

// NAND2: plain NMOS stack, contacted PMOS
const std::string nand_lines[] = {
    "MN0 Y A n1 VSS sg13_lv_nmos w=0.67u l=0.13u\n",
    "MN1 n1 B VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n",
    "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n",
    "MP1 Y B VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n",
};
const std::string nand_ports = "A B Y VDD VSS";

std::string joined(const std::vector<std::string>& lines) {
    std::string body;
    for (const auto& line : lines) body += line;
    return body;
}

// Rows of unshared devices
std::string unshared(int nmos, int pmos) {
    std::string ports = "VDD VSS", body;
    for (int i = 0; i < nmos + pmos; ++i) {
        const std::string number = std::to_string(i);
        const bool upper = i >= nmos;
        ports += " G" + number + " D" + number + " S" + number;
        body += std::string(upper ? "MP" : "MN") + number + " D" + number + " G" + number + " S" + number +
                (upper ? " VDD sg13_lv_pmos" : " VSS sg13_lv_nmos") + " w=0.40u l=0.13u\n";
    }
    return subcircuit(ports, body);
}

// ============================================================================
// Known widths
// ============================================================================

TEST(EnumeratorKnownWidths, Inverter) { EXPECT_EQ(least_sites_of_file("vi_inv_1"), 3); }

TEST(EnumeratorKnownWidths, Tie) { EXPECT_EQ(least_sites_of_file("vi_tie"), 4); }

TEST(EnumeratorKnownWidths, PairsWithBrokenDiffusion) {
    EXPECT_EQ(least_sites(subcircuit(pairs_ports, joined({std::begin(pairs_lines), std::end(pairs_lines)}))), 7);
}

TEST(EnumeratorKnownWidths, TwoByTwoUnshared) { EXPECT_EQ(least_sites(unshared(2, 2)), 5); }

TEST(EnumeratorKnownWidths, NandSharesPlainStack) {
    EXPECT_EQ(least_sites(subcircuit(nand_ports, joined({std::begin(nand_lines), std::end(nand_lines)}))), 4);
}

TEST(EnumeratorKnownWidths, FoldedDeviceSharesItsDrain) {
    // Two fingers of 0.46 um sharing drain Y
    const auto text = single("sg13_lv_nmos w=0.92u l=0.13u");
    const Enumeration found = enumerate_text(text);
    EXPECT_EQ(found.fingers, 2);
    EXPECT_EQ(found.sites, 4);
}

// ============================================================================
// Line order
// ============================================================================

TEST(EnumeratorLineOrder, PermutedPairsGiveOneWidth) {
    std::vector<std::string> lines(std::begin(pairs_lines), std::end(pairs_lines));
    std::sort(lines.begin(), lines.end());
    do {
        EXPECT_EQ(least_sites(subcircuit(pairs_ports, joined(lines))), 7) << joined(lines);
    } while (std::next_permutation(lines.begin(), lines.end()));
}

TEST(EnumeratorLineOrder, PermutedNandGivesOneWidth) {
    std::vector<std::string> lines(std::begin(nand_lines), std::end(nand_lines));
    std::sort(lines.begin(), lines.end());
    do {
        EXPECT_EQ(least_sites(subcircuit(nand_ports, joined(lines))), 4) << joined(lines);
    } while (std::next_permutation(lines.begin(), lines.end()));
}

// ============================================================================
// Split columns
// ============================================================================

// Stacks of four different gates
std::string stacks(const std::string& nmos_width, const std::string& pmos_width) {
    return subcircuit("A B C D Y VDD VSS", "MN0 Y A n1 VSS sg13_lv_nmos w=" + nmos_width + " l=0.13u\n"
                                           "MN1 n1 B VSS VSS sg13_lv_nmos w=" + nmos_width + " l=0.13u\n"
                                           "MP0 Y C n2 VDD sg13_lv_pmos w=" + pmos_width + " l=0.13u\n"
                                           "MP1 n2 D VDD VDD sg13_lv_pmos w=" + pmos_width + " l=0.13u\n");
}

// Split columns give 4 sites, none give 6
const std::string split_stacks = stacks("0.40u", "0.60u");

TEST(EnumeratorSplitColumns, TemplateGapAllowsThem) {
    EXPECT_TRUE(kit().split_columns);
    // Was 3: the first pads keep 0.34 um from Y's crossing at the row ends, the next 0.48 um on (1.50 um)
    EXPECT_EQ(least_sites(split_stacks), 4);
}

// Gap 0.58 um is two Gat_d, two Gat_a and one Gat_b: just enough; 5 nm less is not
TEST(EnumeratorSplitColumns, GapOneStepTooNarrow) {
    Folder folder;
    for (double nmos_top : {0.98, 0.985}) {
        json settings = json::parse(std::ifstream(template_path));
        settings["bands"]["nmos"][1] = nmos_top;
        const Kit narrow = read_template(folder.write("template.json", settings.dump()));
        std::istringstream in(split_stacks);
        const int sites = enumerate(parse_schematic(in, cell, narrow), narrow).sites;
        EXPECT_EQ(narrow.split_columns, nmos_top < 0.981) << nmos_top;
        // Was 3 and 5: pads keep 0.34 um from Y's crossing and 0.395 um from other gates (1.50 and 2.52 um)
        EXPECT_EQ(sites, nmos_top < 0.981 ? 4 : 6) << nmos_top;
    }
}

// ============================================================================
// Pad, wall and density rules
// ============================================================================

// Template copy with one change
template <typename Change>
Kit changed_kit(const Folder& folder, Change change) {
    json settings = json::parse(std::ifstream(template_path));
    change(settings);
    return read_template(folder.write("template.json", settings.dump()));
}

int least_sites_with(const Kit& changed, const std::string& text) {
    std::istringstream in(text);
    return enumerate(parse_schematic(in, cell, changed), changed).sites;
}

// Input inverters of a latch, G to GN and D to DN, each output driving a
// further inverter; both pairs share VSS and VDD
const std::string inverter_pair = subcircuit("D G YD YG VDD VSS", "MN0 GN G VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                                                  "MP0 GN G VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                                                  "MN1 DN D VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                                                  "MP1 DN D VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                                                  "MN2 YG GN VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                                                  "MP2 YG GN VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                                                  "MN3 YD DN VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                                                  "MP3 YD DN VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n");

// Storage node of a latch: input transmission gate and clocked feedback inverter
std::string storage_node(const std::string& nmos_width, const std::string& pmos_width) {
    const std::string nmos = " VSS sg13_lv_nmos w=" + nmos_width + " l=0.13u\n";
    const std::string pmos = " VDD sg13_lv_pmos w=" + pmos_width + " l=0.13u\n";
    return subcircuit("D G GN Q X VDD VSS", "MN0 X G D" + nmos + "MP0 X GN D" + pmos + "MN2 X Q n1" + nmos +
                                                "MN3 n1 GN VSS" + nmos + "MP2 X Q n2" + pmos + "MP3 n2 G VDD" + pmos);
}

// Two transmission gates onto one output
const std::string gate_pair = subcircuit("A0 A1 S SN Y VDD VSS", "MN1 Y SN A0 VSS sg13_lv_nmos w=0.50u l=0.13u\n"
                                                                 "MP1 Y S A0 VDD sg13_lv_pmos w=0.80u l=0.13u\n"
                                                                 "MN2 Y S A1 VSS sg13_lv_nmos w=0.50u l=0.13u\n"
                                                                 "MP2 Y SN A1 VDD sg13_lv_pmos w=0.80u l=0.13u\n");

// Cross-coupled NMOS pair
const std::string cross_coupled = subcircuit("A Y VDD VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u\n"
                                                            "MN1 A Y VSS VSS sg13_lv_nmos w=0.40u l=0.13u\n");

TEST(EnumeratorPadRule, InverterPairWidens) {
    // [GN G VSS D DN] and [YG GN VSS DN YD]: every row end is the only contact
    // of a wall net, so the two pads of a pair keep 0.34 um inside those
    // crossings and 0.48 um apart, and the gates need 0.65 um instead of
    // 0.51. A 5 nm site gives the width: 3.06 um (612) before the pad rule,
    // 3.34 um (668) with it
    Folder folder;
    const Kit fine = changed_kit(folder, [](json& settings) { settings["site"]["width"] = 0.005; });
    const int before = 612;
    const int now = least_sites_with(fine, inverter_pair);
    EXPECT_EQ(now, 668);
    EXPECT_GT(now, before);

    // 3.34 um still fits the 7 sites (3.36 um) of the old rules
    EXPECT_EQ(least_sites(inverter_pair), 7);
}

TEST(EnumeratorPadRule, SplitColumnNeedsNarrowDevices) {
    // At 0.67/0.92 um no pair of pad heights clears both devices, and four
    // single columns need 2.52 um
    EXPECT_FALSE(split_fits(kit(), 670, 920));
    EXPECT_EQ(least_sites(stacks("0.67u", "0.92u")), 6);

    // At 0.40/0.60 um the pads fit at 1.25 and 1.78 um: two split columns, 1.50 um
    EXPECT_TRUE(split_fits(kit(), 400, 600));
    EXPECT_EQ(least_sites(split_stacks), 4);
}

TEST(EnumeratorWallRule, StorageNodeTrapsTheClocks) {
    // Without the rule 4 sites: [D G X Q n1 GN VSS] over [D GN X Q n2 G VDD],
    // with X contacted only between the first two columns. G and GN reach
    // from the first column to the third past that crossing, with Q's gate
    // between, so both are trapped. The trap alone needs 5 sites, and with
    // the crossing keep-outs 2.52 um, 6 sites
    EXPECT_EQ(least_sites(storage_node("0.40u", "0.60u")), 6);
}

TEST(EnumeratorWallRule, GatelessWallsLeaveNoPlacement) {
    // Y, A0 and A1 have contacts in both rows and no gate, so none may reach
    // past the crossing of another; no placement of the four fingers meets
    // that together with the crossing and pad keep-outs
    EXPECT_THROW(enumerate_text(gate_pair), Error);
}

TEST(EnumeratorDensityRule, GateOnTheLineIsOnNeitherSide) {
    // [Y A VSS Y A] shares VSS in 1.53 um. At the line of the first column Y
    // has its contact left and its gate right, and A has only its gate on the
    // line, so one net crosses it and one row is enough
    Folder folder;
    const json bottom = {{"y", 0.42}, {"band", "nmos"}}, top = {{"y", 2.46}, {"band", "pmos"}};
    const Kit two_rows = changed_kit(folder, [&](json& settings) { settings["rows"] = json::array({bottom, top}); });
    const Kit one_row = changed_kit(folder, [&](json& settings) { settings["rows"] = json::array({bottom}); });
    EXPECT_EQ(least_sites(cross_coupled), 4);
    EXPECT_EQ(least_sites_with(two_rows, cross_coupled), 4);
    EXPECT_EQ(least_sites_with(one_row, cross_coupled), 4);
}

TEST(EnumeratorDensityRule, TwoRowsWidenTheAoi22) {
    // Three nets cross a column line of every 6-site placement of the AOI22,
    // so rows 0.42 and 2.46 alone need 7 sites; a third row at 1.44 is enough
    Folder folder;
    const json bottom = {{"y", 0.42}, {"band", "nmos"}}, middle = {{"y", 1.44}, {"band", "gap"}},
               top = {{"y", 2.46}, {"band", "pmos"}};
    const Kit two_rows = changed_kit(folder, [&](json& settings) { settings["rows"] = json::array({bottom, top}); });
    const Kit three_rows =
        changed_kit(folder, [&](json& settings) { settings["rows"] = json::array({bottom, middle, top}); });
    const std::string path = root + "/tests/cases/placement/case_aoi22.spice";
    EXPECT_EQ(enumerate(read_schematic(path, "case_aoi22", kit()), kit()).sites, 6);
    EXPECT_EQ(enumerate(read_schematic(path, "case_aoi22", three_rows), three_rows).sites, 6);
    EXPECT_EQ(enumerate(read_schematic(path, "case_aoi22", two_rows), two_rows).sites, 7);
}

// ============================================================================
// Limits of the new rules
// ============================================================================

TEST(EnumeratorLimits, SplitColumnPmosWidth) {
    // PMOS pad at 1.78 um: 2.63 - 0.07 - 0.15 - 1.78 leaves 0.63 um of PMOS
    EXPECT_TRUE(split_fits(kit(), 670, 630));
    EXPECT_FALSE(split_fits(kit(), 670, 635));
    EXPECT_EQ(least_sites(stacks("0.40u", "0.63u")), 4);
    EXPECT_EQ(least_sites(stacks("0.40u", "0.635u")), 6);
}

TEST(EnumeratorLimits, SplitColumnNmosWidth) {
    // NMOS pad at 1.25 um: 1.25 - 0.15 - 0.07 - 0.27 leaves 0.76 um, past the band
    EXPECT_TRUE(split_fits(kit(), 760, 630));
    EXPECT_FALSE(split_fits(kit(), 765, 630));
}

TEST(EnumeratorLimits, WallReachesTheEndRows) {
    // A contact on row 0.42 um needs 0.30 um of NMOS and one on row 2.46 um
    // needs 0.32 um of PMOS. Below either, the walls leave that row free and
    // trap nothing, and the crossing keep-outs alone give 5 sites
    EXPECT_EQ(least_sites(storage_node("0.30u", "0.60u")), 6);
    EXPECT_EQ(least_sites(storage_node("0.295u", "0.60u")), 5);
    EXPECT_EQ(least_sites(storage_node("0.40u", "0.32u")), 6);
    EXPECT_EQ(least_sites(storage_node("0.40u", "0.315u")), 5);

    // One finger of X wide enough is enough, whichever finger it is and
    // whether or not the two share X's contact
    for (const bool first_narrow : {true, false}) {
        const std::string narrow = " VSS sg13_lv_nmos w=0.295u l=0.13u\n";
        const std::string wide = " VSS sg13_lv_nmos w=0.40u l=0.13u\n";
        const std::string pmos = " VDD sg13_lv_pmos w=0.60u l=0.13u\n";
        const std::string mixed =
            subcircuit("D G GN Q X VDD VSS", "MN0 X G D" + (first_narrow ? narrow : wide) + "MP0 X GN D" + pmos +
                                                 "MN2 X Q n1" + (first_narrow ? wide : narrow) + "MN3 n1 GN VSS" + wide +
                                                 "MP2 X Q n2" + pmos + "MP3 n2 G VDD" + pmos);
        EXPECT_EQ(least_sites(mixed), 6) << first_narrow;
    }
}

// ============================================================================
// Verdicts against a report
// ============================================================================

class EnumeratorVerdict : public ::testing::Test {
protected:
    Folder folder;
    std::string schematic = folder.write("probe.spice", unshared(2, 2));
};

TEST_F(EnumeratorVerdict, EqualPasses) {
    const Outcome result = check(schematic, folder.write("equal.json", report_text(5)));
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_EQ(result.out, cell + ": enumerated least width 5 sites, report 5 sites: pass\n");
}

TEST_F(EnumeratorVerdict, OneBelowFails) {
    const Outcome result = check(schematic, folder.write("below.json", report_text(4)));
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width 5 sites, report 4 sites: FAIL (report below the enumerated optimum)\n");
}

TEST_F(EnumeratorVerdict, OneAboveFails) {
    const Outcome result = check(schematic, folder.write("above.json", report_text(6)));
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width 5 sites, report 6 sites: FAIL (report above the enumerated optimum)\n");
}

// A report without an optimum agrees only where no placement fits
TEST_F(EnumeratorVerdict, NoPlacementAgreesWithNullReport) {
    const std::string pair = folder.write("pair.spice", gate_pair);
    const std::string none = folder.write("none.json", R"({"cell": ")" + cell + R"(", "placement": {"optimum_sites": null}})");
    const Outcome result = check(pair, none);
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_EQ(result.out, cell + ": enumerated least width none up to 24 sites, report none: pass\n");
}

TEST_F(EnumeratorVerdict, NullReportFailsWherePlacementFits) {
    const std::string none = folder.write("none.json", R"({"cell": ")" + cell + R"(", "placement": {"optimum_sites": null}})");
    const Outcome result = check(schematic, none);
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out, cell + ": enumerated least width 5 sites, report none: FAIL (report gives no placement where one fits)\n");
}

TEST_F(EnumeratorVerdict, WidthFailsWhereNoPlacementFits) {
    const std::string pair = folder.write("pair.spice", gate_pair);
    const Outcome result = check(pair, folder.write("five.json", report_text(5)));
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width none up to 24 sites, report 5 sites: FAIL (report gives a width where no placement fits)\n");
}

TEST_F(EnumeratorVerdict, CellWithoutDevicesIsNotApplicable) {
    const std::string empty = folder.write("empty.spice", subcircuit("VDD VSS", ""));
    const Outcome result = check(empty, folder.at("absent.json"));
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("not applicable"), std::string::npos) << result.out;
}

// ============================================================================
// Failures
// ============================================================================

class EnumeratorFailure : public ::testing::Test {
protected:
    Folder folder;
    std::string schematic = folder.write("probe.spice", unshared(1, 1));
    std::string report = folder.write("report.json", report_text(3));

    // Template whose rule file lacks one rule
    std::string without_rule(const std::string& name) const {
        const char* kit_root = std::getenv("PDK_ROOT");
        if (!kit_root) throw std::runtime_error("PDK_ROOT is not set");
        json settings = json::parse(std::ifstream(template_path));
        std::string rule_path = settings["kit"]["rules"].get<std::string>();
        rule_path.replace(rule_path.find("$PDK_ROOT"), 9, kit_root);
        json rules = json::parse(std::ifstream(rule_path));
        rules["drc_rules"].erase(name);
        settings["kit"]["rules"] = folder.write("rules.json", rules.dump());
        return folder.write("template.json", settings.dump());
    }
};

TEST_F(EnumeratorFailure, MissingReport) { expect_error(check(schematic, folder.at("absent.json")), "cannot read the report"); }

TEST_F(EnumeratorFailure, GarbledReport) {
    expect_error(check(schematic, folder.write("garbled.json", "optimum_sites: 3\n")), "is not valid JSON");
}

TEST_F(EnumeratorFailure, ReportWithoutOptimum) {
    const json partial = {{"cell", cell}, {"placement", {{"proof", "unsat at 2 sites"}}}};
    expect_error(check(schematic, folder.write("partial.json", partial.dump())), "has no placement.optimum_sites");
}

TEST_F(EnumeratorFailure, ReportWithFractionalOptimum) {
    const json odd = {{"placement", {{"optimum_sites", 3.5}}}};
    expect_error(check(schematic, folder.write("odd.json", odd.dump())), "is not a whole number");
}

TEST_F(EnumeratorFailure, MissingSchematic) {
    expect_error(check(folder.at("absent.spice"), report), "cannot read the schematic");
}

TEST_F(EnumeratorFailure, SchematicLineTooShort) {
    const auto bad = folder.write("bad.spice", subcircuit("A Y VDD VSS", "MN0 Y A VSS\n"));
    expect_error(check(bad, report), "line 3: the device MN0 needs drain, gate, source, bulk and model");
}

TEST_F(EnumeratorFailure, SchematicNumberGarbled) {
    const auto bad = folder.write("bad.spice", single("sg13_lv_nmos w=0.67q l=0.13u"));
    expect_error(check(bad, report), "cannot read the number '0.67q'");
}

TEST_F(EnumeratorFailure, SchematicWithUnknownModel) {
    const auto bad = folder.write("bad.spice", single("nmos_lvt w=0.67u l=0.13u"));
    expect_error(check(bad, report), "unknown model 'nmos_lvt'");
}

TEST_F(EnumeratorFailure, SchematicWithoutCell) {
    const auto bad = folder.write("bad.spice", ".subckt other A\n.ends\n");
    expect_error(check(bad, report), "has no .subckt " + cell);
}

TEST_F(EnumeratorFailure, RuleFileWithoutContactSpace) {
    expect_error(check(schematic, report, without_rule("Cnt_f")), "has no rule Cnt_f");
}

TEST_F(EnumeratorFailure, RuleFileWithoutMetalSpace) {
    expect_error(check(schematic, report, without_rule("M1_b")), "has no rule M1_b");
}

TEST_F(EnumeratorFailure, TemplateWithoutPadHeights) {
    json settings = json::parse(std::ifstream(template_path));
    settings["pads"].erase("heights");
    expect_error(check(schematic, report, folder.write("template.json", settings.dump())),
                 "the template has no pads.heights");
}

TEST_F(EnumeratorFailure, TemplateWithGarbledPadOffsets) {
    json settings = json::parse(std::ifstream(template_path));
    settings["pads"]["offsets"] = "-0.17 0.17";
    expect_error(check(schematic, report, folder.write("template.json", settings.dump())),
                 "the template value pads.offsets is not a list of numbers");
}

TEST_F(EnumeratorFailure, TemplateRowWithoutHeight) {
    json settings = json::parse(std::ifstream(template_path));
    settings["rows"][2].erase("y");
    expect_error(check(schematic, report, folder.write("template.json", settings.dump())),
                 "the template value rows has a row without a numeric y");
}

TEST_F(EnumeratorFailure, TemplateWithWrongKit) {
    json settings = json::parse(std::ifstream(template_path));
    settings["kit"]["rules"] = "$PDK_ROOT/nokit/rules.json";
    const std::string changed = folder.write("template.json", settings.dump());
    expect_error(check(schematic, report, changed), "cannot read the kit rule file");
}

TEST_F(EnumeratorFailure, WidthOffTheFoldingGrid) {
    const auto bad = folder.write("bad.spice", single("sg13_lv_nmos w=0.675u l=0.13u"));
    expect_error(check(bad, report), "does not fold into 2 equal fingers on the 5 nm grid");
}

TEST_F(EnumeratorFailure, TooManyFingers) {
    const auto bad = folder.write("bad.spice", single("sg13_lv_nmos w=3.0u l=0.13u"));
    expect_error(check(bad, report), "needs 5 fingers");
}

TEST_F(EnumeratorFailure, MissingArgument) {
    const Outcome result = invoke({"--cell", cell, "--schematic", schematic});
    EXPECT_EQ(result.status, 2);
    EXPECT_NE(result.err.find("--report is missing"), std::string::npos) << result.err;
}

// ============================================================================
// Size limit
// ============================================================================

TEST(EnumeratorSizeLimit, EightAreEnumerated) {
    const auto start = std::chrono::steady_clock::now();
    const Enumeration found = enumerate_text(unshared(4, 4));
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_EQ(found.fingers, 8);
    EXPECT_EQ(found.sites, 9);  // split columns pair each NMOS gate with a PMOS gate
    EXPECT_LT(seconds, 5.0);
}

TEST(EnumeratorSizeLimit, NineAreRefused) {
    Folder folder;
    const Outcome result = check(folder.write("nine.spice", unshared(5, 4)), folder.at("absent.json"));
    EXPECT_EQ(result.status, 3);
    EXPECT_NE(result.out.find("more than 8 transistors, not enumerated"), std::string::npos) << result.out;
}

TEST(EnumeratorSizeLimit, FoldingCountsTowardsTheLimit) {
    // Eight lines, one folded in two
    std::string text = unshared(4, 4);
    const auto at = text.find("MN0 D0 G0 S0 VSS sg13_lv_nmos w=0.40u");
    ASSERT_NE(at, std::string::npos);
    text.replace(text.find("w=0.40u", at), 7, "w=0.80u");
    EXPECT_THROW(enumerate_text(text), Refused);
}

// ============================================================================
// Numbers
// ============================================================================

TEST(EnumeratorNumbers, Suffixes) {
    EXPECT_DOUBLE_EQ(parse_number("0.67u"), 0.67e-6);
    EXPECT_DOUBLE_EQ(parse_number("670n"), 670e-9);
    EXPECT_DOUBLE_EQ(parse_number("2MEG"), 2e6);
    EXPECT_DOUBLE_EQ(parse_number("3m"), 3e-3);
    EXPECT_DOUBLE_EQ(parse_number("1.5e-6"), 1.5e-6);
    EXPECT_DOUBLE_EQ(parse_number("4k"), 4e3);
    EXPECT_DOUBLE_EQ(parse_number("5p"), 5e-12);
    EXPECT_DOUBLE_EQ(parse_number("6f"), 6e-15);
    EXPECT_THROW(parse_number("u"), Error);
    EXPECT_THROW(parse_number("1x"), Error);
}

TEST(EnumeratorNumbers, ContinuationAndComments) {
    const auto text = subcircuit("A Y VDD VSS", "MN0 Y A VSS VSS sg13_lv_nmos $ lower device\n"
                                                "+ w=670n l=130n\n"
                                                "* upper device\n"
                                                "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u\n+ l=0.13u\n");
    EXPECT_EQ(least_sites(text), 3);
}

}  // namespace
