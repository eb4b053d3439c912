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

// Report of a routed cell
std::string routed_text(int sites, const json& routed_sites) {
    json report = {{"cell", cell}, {"placement", {{"optimum_sites", sites}}}, {"routing", {{"routed_sites", routed_sites}}}};
    return report.dump(2);
}

// LEF with a site and another macro ahead of the cell
std::string lef_text(const std::string& size) {
    return "VERSION 5.8 ;\n"
           "SITE vialatch_site\n  CLASS CORE ;\n  SIZE 0.48 BY 2.94 ;\nEND vialatch_site\n\n"
           "MACRO vi_other\n  CLASS CORE ;\n  SIZE 9.600 BY 2.940 ;\nEND vi_other\n\n"
           "MACRO " + cell + "\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n" + size +
           "  SITE vialatch_site ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND " + cell + "\n\nEND LIBRARY\n";
}

Outcome check_lef(const std::string& schematic, const std::string& report, const std::string& lef) {
    return invoke({"--schematic", schematic, "--cell", cell, "--report", report, "--template", template_path, "--lef", lef});
}

const std::string no_routing = cell + ": the report holds no routed width, routed checks not applicable\n";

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

TEST(EnumeratorKnownWidths, CaseFiles) {
    const std::vector<std::pair<std::string, int>> cases = {
        {"case_nand2", 4},        {"case_nor2", 4},   {"case_inv_folded", 4},     {"case_two_pairs", 7},
        {"case_split_stacks", 3}, {"case_aoi21", 5},  {"case_one_column_pin", 5}, {"case_mux2_tg", 6},
        {"case_aoi22", 6},        {"case_latch8", 5}, {"case_inverter_pair", 7}};
    for (const auto& [name, sites] : cases) {
        std::string path;
        for (const char* folder : {"placement", "routing"}) {
            const std::string candidate = root + "/tests/cases/" + folder + "/" + name + ".spice";
            if (fs::exists(candidate)) path = candidate;
        }
        ASSERT_FALSE(path.empty()) << "no schematic of " << name;
        EXPECT_EQ(enumerate(read_schematic(path, name, kit()), kit()).sites, sites) << name;
    }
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

// Split columns give 3 sites, none give 5
const std::string split_stacks = stacks("0.40u", "0.60u");

TEST(EnumeratorSplitColumns, TemplateGapAllowsThem) {
    EXPECT_TRUE(kit().split_columns);
    // Two split columns at the plain pitch: 0.51 + 0.31 + 0.51 = 1.33 um, 3 sites
    EXPECT_EQ(least_sites(split_stacks), 3);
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
        // Four single columns 0.31 um apart: 0.51 + 3 x 0.31 + 0.51 = 1.95 um, 5 sites
        EXPECT_EQ(sites, nmos_top < 0.981 ? 3 : 5) << nmos_top;
    }
}

// ============================================================================
// Pitches
// ============================================================================

TEST(EnumeratorPitches, FromTheKitRules) {
    for (const int side : {0, 1}) {
        const Pitches pitches = row_pitches(kit(), side);
        EXPECT_EQ(pitches.plain, 310);      // Gat_a + Gat_b = 0.13 + 0.18
        EXPECT_EQ(pitches.contacted, 510);  // Gat_a + 2 Cnt_f + Cnt_a = 0.13 + 0.22 + 0.16
        EXPECT_EQ(pitches.broken, 1020);    // Gat_a + 2 (Cnt_f + Cnt_a + Cnt_c) + Act_b = 0.13 + 0.68 + 0.21
        EXPECT_EQ(pitches.end, 510);        // (Act_b + Gat_a) / 2 + Cnt_f + Cnt_a + Cnt_c = 0.17 + 0.34
    }
}

// A break between terminals of one net would never narrow a row
TEST(EnumeratorPitches, SameNetBreakIsNeverNarrower) {
    for (const int side : {0, 1}) {
        const Pitches pitches = row_pitches(kit(), side);
        EXPECT_GE(pitches.broken, pitches.plain) << side;
        EXPECT_GE(pitches.broken, pitches.contacted) << side;
    }
}

// ============================================================================
// Verdicts against a report
// ============================================================================

class EnumeratorVerdict : public ::testing::Test {
protected:
    Folder folder;
    std::string schematic = folder.write("probe.spice", unshared(2, 2));

    // Largest width 4 sites, below the 5 of the probe
    std::string narrow_template() const {
        json settings = json::parse(std::ifstream(template_path));
        settings["solver"]["max_sites"] = 4;
        return folder.write("template.json", settings.dump());
    }
};

TEST_F(EnumeratorVerdict, EqualPasses) {
    const Outcome result = check(schematic, folder.write("equal.json", report_text(5)));
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_EQ(result.out, cell + ": enumerated least width 5 sites, report 5 sites: pass\n" + no_routing);
}

TEST_F(EnumeratorVerdict, OneBelowFails) {
    const Outcome result = check(schematic, folder.write("below.json", report_text(4)));
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width 5 sites, report 4 sites: FAIL (report below the enumerated optimum)\n" +
                  no_routing);
}

TEST_F(EnumeratorVerdict, OneAboveFails) {
    const Outcome result = check(schematic, folder.write("above.json", report_text(6)));
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width 5 sites, report 6 sites: FAIL (report above the enumerated optimum)\n" +
                  no_routing);
}

// A report without an optimum agrees only where no placement fits
TEST_F(EnumeratorVerdict, NoPlacementAgreesWithNullReport) {
    const std::string none = folder.write("none.json", R"({"cell": ")" + cell + R"(", "placement": {"optimum_sites": null}})");
    const Outcome result = check(schematic, none, narrow_template());
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_EQ(result.out, cell + ": enumerated least width none up to 4 sites, report none: pass\n" + no_routing);
}

TEST_F(EnumeratorVerdict, NullReportFailsWherePlacementFits) {
    const std::string none = folder.write("none.json", R"({"cell": ")" + cell + R"(", "placement": {"optimum_sites": null}})");
    const Outcome result = check(schematic, none);
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width 5 sites, report none: FAIL (report gives no placement where one fits)\n" +
                  no_routing);
}

TEST_F(EnumeratorVerdict, WidthFailsWhereNoPlacementFits) {
    const Outcome result = check(schematic, folder.write("five.json", report_text(5)), narrow_template());
    EXPECT_EQ(result.status, 1);
    EXPECT_EQ(result.out,
              cell + ": enumerated least width none up to 4 sites, report 5 sites: FAIL (report gives a width where no placement fits)\n" +
                  no_routing);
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
// Routed width
// ============================================================================

// The probe's least width is 5 sites
class EnumeratorRoutedWidth : public ::testing::Test {
protected:
    Folder folder;
    std::string schematic = folder.write("probe.spice", unshared(2, 2));

    Outcome routed(const json& sites) { return check(schematic, folder.write("routed.json", routed_text(5, sites))); }
};

TEST_F(EnumeratorRoutedWidth, AtTheLeastWidthPasses) {
    const Outcome result = routed(5);
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_EQ(result.out, cell + ": enumerated least width 5 sites, report 5 sites: pass\n" + cell +
                              ": routed width 5 sites, enumerated least width 5 sites: pass\n");
}

TEST_F(EnumeratorRoutedWidth, WiderPasses) {
    const Outcome result = routed(6);
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find("routed width 6 sites, enumerated least width 5 sites: pass"), std::string::npos)
        << result.out;
}

TEST_F(EnumeratorRoutedWidth, OneBelowFails) {
    const Outcome result = routed(4);
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.out.find(cell + ": routed width 4 sites, enumerated least width 5 sites: "
                                     "FAIL (routed width below the enumerated least width)\n"),
              std::string::npos)
        << result.out;
}

TEST_F(EnumeratorRoutedWidth, NoRoutingSectionIsNotApplicable) {
    const Outcome result = check(schematic, folder.write("placed.json", report_text(5)));
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_EQ(result.out, cell + ": enumerated least width 5 sites, report 5 sites: pass\n" + no_routing);
}

TEST_F(EnumeratorRoutedWidth, UnroutedCellIsNotApplicable) {
    const Outcome result = routed(nullptr);
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find(cell + ": the report holds no routed width (the cell did not route), "
                                     "routed checks not applicable\n"),
              std::string::npos)
        << result.out;
}

TEST_F(EnumeratorRoutedWidth, GarbledRoutedSites) {
    expect_error(routed("5"), "value routing.routed_sites is not a whole number");
    expect_error(routed(5.5), "value routing.routed_sites is not a whole number");
    expect_error(routed(-5), "value routing.routed_sites is -5, not a positive number of sites");
    const json empty = {{"cell", cell}, {"placement", {{"optimum_sites", 5}}}, {"routing", json::object()}};
    expect_error(check(schematic, folder.write("empty.json", empty.dump())), "has no routing.routed_sites");
}

// ============================================================================
// LEF width
// ============================================================================

// Probe routed at its least width, 5 sites of 0.48 um
class EnumeratorLefWidth : public ::testing::Test {
protected:
    Folder folder;
    std::string schematic = folder.write("probe.spice", unshared(2, 2));
    std::string report = folder.write("routed.json", routed_text(5, 5));

    Outcome sized(const std::string& size) { return check_lef(schematic, report, folder.write("cell.lef", lef_text(size))); }
};

TEST_F(EnumeratorLefWidth, EqualPasses) {
    const Outcome result = sized("  SIZE 2.400 BY 2.940 ;\n");
    EXPECT_EQ(result.status, 0) << result.err;
    EXPECT_NE(result.out.find(cell + ": LEF width 2.400 um, 5 sites, routed width 5 sites: pass\n"), std::string::npos)
        << result.out;
}

TEST_F(EnumeratorLefWidth, OneSiteMoreFails) {
    const Outcome result = sized("  SIZE 2.880 BY 2.940 ;\n");
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.out.find(cell + ": LEF width 2.880 um, 6 sites, routed width 5 sites: "
                                     "FAIL (LEF width above the routed width)\n"),
              std::string::npos)
        << result.out;
}

TEST_F(EnumeratorLefWidth, OneSiteLessFails) {
    const Outcome result = sized("  SIZE 1.920 BY 2.940 ;\n");
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.out.find(cell + ": LEF width 1.920 um, 4 sites, routed width 5 sites: "
                                     "FAIL (LEF width below the routed width)\n"),
              std::string::npos)
        << result.out;
}

TEST_F(EnumeratorLefWidth, MissingFile) {
    expect_error(check_lef(schematic, report, folder.at("absent.lef")), "cannot read the LEF");
}

TEST_F(EnumeratorLefWidth, WithoutSize) { expect_error(sized(""), "has no SIZE"); }

TEST_F(EnumeratorLefWidth, SizeNotANumber) {
    expect_error(sized("  SIZE 2.4x BY 2.940 ;\n"), "has no readable SIZE");
    expect_error(sized("  SIZE BY 2.940 ;\n"), "has no readable SIZE");
}

TEST_F(EnumeratorLefWidth, WidthOffTheSiteGrid) {
    expect_error(sized("  SIZE 2.410 BY 2.940 ;\n"), "is not a whole number of 0.480 um sites");
}

TEST_F(EnumeratorLefWidth, WithoutTheMacro) {
    const std::string other = folder.write("other.lef", "VERSION 5.8 ;\nMACRO vi_other\n  SIZE 2.400 BY 2.940 ;\nEND vi_other\n");
    expect_error(check_lef(schematic, report, other), "has no MACRO " + cell);
}

TEST_F(EnumeratorLefWidth, ReportWithoutRoutingSection) {
    const std::string placed = folder.write("placed.json", report_text(5));
    expect_error(check_lef(schematic, placed, folder.write("cell.lef", lef_text("  SIZE 2.400 BY 2.940 ;\n"))),
                 "has no routing section");
}

TEST_F(EnumeratorLefWidth, UnroutedReport) {
    const std::string unrouted = folder.write("unrouted.json", routed_text(5, nullptr));
    expect_error(check_lef(schematic, unrouted, folder.write("cell.lef", lef_text("  SIZE 2.400 BY 2.940 ;\n"))),
                 "gives none (the cell did not route)");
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
