// ============================================================================
// test_kit.cpp    wall rows of the template and kit cell widths
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/template.h"

#include "scratch.h"
#include "templates.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <fstream>
#include <functional>
#include <string>

using vialatch::nm;
using json = nlohmann::json;

namespace {

using testsupport::root;
using testsupport::Scratch;

using testsupport::shared_template;

std::string read_error(const Scratch& scratch, const std::function<void(json&)>& edit) {
    try {
        testsupport::edited_template(scratch, edit);
    } catch (const vialatch::Error& e) {
        return e.what();
    }
    return "";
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
