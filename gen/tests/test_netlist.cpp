// ============================================================================
// test_netlist.cpp    SPICE reader cases
// ============================================================================

#include "vialatch/common.h"
#include "vialatch/netlist.h"

#include "scratch.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

namespace fs = std::filesystem;

namespace {

using testsupport::Scratch;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

using testsupport::root;

// Kinds of the real template
vialatch::DeviceKinds kit_kinds() {
    vialatch::DeviceKinds kinds;
    kinds.nmos = "sg13_lv_nmos";
    kinds.pmos = "sg13_lv_pmos";
    kinds.nmos_length = 130;
    kinds.pmos_length = 130;
    kinds.power = "VDD";
    kinds.ground = "VSS";
    return kinds;
}

}  // namespace

// ----------------------------------------------------------------------------
// Real cells
// ----------------------------------------------------------------------------

TEST(ReadSpice, InverterPortsAndDevices) {
    auto netlist = vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_inv_1", kit_kinds());
    EXPECT_EQ(netlist.cell, "vi_inv_1");
    ASSERT_EQ(netlist.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
    ASSERT_EQ(netlist.devices.size(), 2u);

    const auto& nmos = netlist.devices[0];
    EXPECT_EQ(nmos.name, "MN0");
    EXPECT_FALSE(nmos.pmos);
    EXPECT_EQ(nmos.drain, "Y");
    EXPECT_EQ(nmos.gate, "A");
    EXPECT_EQ(nmos.source, "VSS");
    EXPECT_EQ(nmos.body, "VSS");
    EXPECT_EQ(nmos.width, 670);
    EXPECT_EQ(nmos.length, 130);

    const auto& pmos = netlist.devices[1];
    EXPECT_EQ(pmos.name, "MP0");
    EXPECT_TRUE(pmos.pmos);
    EXPECT_EQ(pmos.body, "VDD");
    EXPECT_EQ(pmos.width, 920);
    EXPECT_EQ(pmos.length, 130);

    EXPECT_EQ(netlist.nets(), (std::set<std::string>{"A", "Y", "VDD", "VSS"}));
}

TEST(ReadSpice, FillHasOnlySupplies) {
    auto netlist = vialatch::read_spice(root + "/cells/vi_fill_1.spice", "vi_fill_1", kit_kinds());
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"VDD", "VSS"}));
    EXPECT_TRUE(netlist.devices.empty());
}

TEST(ReadSpice, MissingSubcircuit) {
    try {
        vialatch::read_spice(root + "/cells/vi_inv_1.spice", "vi_nand2_1", kit_kinds());
        FAIL() << "no error";
    } catch (const vialatch::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("vi_nand2_1: the schematic"), std::string::npos) << message;
        EXPECT_NE(message.find("has no subcircuit vi_nand2_1"), std::string::npos) << message;
    }
}

// ----------------------------------------------------------------------------
// Continuations and comments
// ----------------------------------------------------------------------------

TEST(ReadSpice, ContinuationLinesAndComments) {
    Scratch scratch;
    std::string path = scratch.write("folded.spice",
                                     "* leading comment\n"
                                     ".subckt vi_cont A\n"
                                     "+ Y VDD VSS $ ports continue\n"
                                     "   * indented comment\n"
                                     "MN0 Y A VSS VSS sg13_lv_nmos\n"
                                     "+ w=0.67u\n"
                                     "* comment between continuations\n"
                                     "+ l=0.13u\n"
                                     "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u $ l=0.5u is commented out\n"
                                     "\t+ l=130n\r\n"
                                     "\n"
                                     ".ends vi_cont\n");
    auto netlist = vialatch::read_spice(path, "vi_cont", kit_kinds());
    ASSERT_EQ(netlist.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
    ASSERT_EQ(netlist.devices.size(), 2u);
    EXPECT_EQ(netlist.devices[0].width, 670);
    EXPECT_EQ(netlist.devices[0].length, 130);
    EXPECT_EQ(netlist.devices[1].width, 920);
    EXPECT_EQ(netlist.devices[1].length, 130);
}

TEST(ReadSpice, WholeLineDollarComment) {
    Scratch scratch;
    std::string path = scratch.write("dollar.spice",
                                     ".subckt vi_cont A Y VDD VSS\n"
                                     "$ whole line comment\n"
                                     "MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                     "   $ indented comment\n"
                                     "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                     ".ends vi_cont\n");
    auto netlist = vialatch::read_spice(path, "vi_cont", kit_kinds());
    EXPECT_EQ(netlist.devices.size(), 2u);
}

TEST(ReadSpice, ContinuationWithoutLine) {
    Scratch scratch;
    std::string path = scratch.write("orphan.spice", "+ A Y VDD VSS\n");
    EXPECT_THROW(vialatch::read_spice(path, "vi_cont", kit_kinds()), vialatch::Error);
}

TEST(ReadSpice, OtherSubcircuitsIgnored) {
    Scratch scratch;
    std::string path = scratch.write("two.spice",
                                     ".subckt vi_other B Z VDD VSS\n"
                                     "MN9 Z B VSS VSS nokit_nmos w=9u l=9u\n"
                                     ".ends vi_other\n"
                                     ".subckt vi_cont A Y VDD VSS\n"
                                     "MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u\n"
                                     "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                     ".ends vi_cont\n");
    auto netlist = vialatch::read_spice(path, "vi_cont", kit_kinds());
    EXPECT_EQ(netlist.devices.size(), 2u);
}

// ----------------------------------------------------------------------------
// Numbers
// ----------------------------------------------------------------------------

TEST(ParseSpiceNumber, ScaleSuffixes) {
    EXPECT_NEAR(vialatch::parse_spice_number("0.13u"), 1.3e-7, 1e-20);
    EXPECT_NEAR(vialatch::parse_spice_number("130n"), 1.3e-7, 1e-20);
    EXPECT_NEAR(vialatch::parse_spice_number("1.3e-7"), 1.3e-7, 1e-20);
    EXPECT_NEAR(vialatch::parse_spice_number("130000p"), 1.3e-7, 1e-20);
    EXPECT_NEAR(vialatch::parse_spice_number("2meg"), 2e6, 1e-6);
    EXPECT_NEAR(vialatch::parse_spice_number("2MEG"), 2e6, 1e-6);
    EXPECT_NEAR(vialatch::parse_spice_number("2m"), 2e-3, 1e-15);
    EXPECT_NEAR(vialatch::parse_spice_number("3k"), 3e3, 1e-9);
    EXPECT_NEAR(vialatch::parse_spice_number("5f"), 5e-15, 1e-27);
    EXPECT_NEAR(vialatch::parse_spice_number("0.67U"), 6.7e-7, 1e-20);
    EXPECT_EQ(vialatch::parse_spice_number("1"), 1.0);
}

TEST(ParseSpiceNumber, GarbledNumbers) {
    EXPECT_THROW(vialatch::parse_spice_number("0.1x3u"), vialatch::Error);
    EXPECT_THROW(vialatch::parse_spice_number("u"), vialatch::Error);
    EXPECT_THROW(vialatch::parse_spice_number(""), vialatch::Error);
    EXPECT_THROW(vialatch::parse_spice_number("0.13uu"), vialatch::Error);
    EXPECT_THROW(vialatch::parse_spice_number("2me"), vialatch::Error);
    try {
        vialatch::parse_spice_number("0.1x3u");
    } catch (const vialatch::Error& error) {
        EXPECT_NE(std::string(error.what()).find("'0.1x3u'"), std::string::npos) << error.what();
    }
}

TEST(ReadSpice, GarbledWidthNamesDevice) {
    Scratch scratch;
    std::string path = scratch.write("garbled.spice",
                                     ".subckt vi_cont A Y VDD VSS\n"
                                     "MN0 Y A VSS VSS sg13_lv_nmos w=0.1x3u l=0.13u\n"
                                     "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
                                     ".ends vi_cont\n");
    try {
        vialatch::read_spice(path, "vi_cont", kit_kinds());
        FAIL() << "no error";
    } catch (const vialatch::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("vi_cont: MN0: cannot read the number '0.1x3u'"), std::string::npos) << message;
    }
}

// ----------------------------------------------------------------------------
// Length limit
// ----------------------------------------------------------------------------

TEST(ReadSpice, LengthOneGridStepOver) {
    Scratch scratch;
    auto text = [](const std::string& length) {
        return ".subckt vi_cont A Y VDD VSS\n"
               "MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=" + length + "\n"
               "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u\n"
               ".ends vi_cont\n";
    };
    EXPECT_NO_THROW(vialatch::read_spice(scratch.write("at.spice", text("0.13u")), "vi_cont", kit_kinds()));
    EXPECT_THROW(vialatch::read_spice(scratch.write("over.spice", text("0.135u")), "vi_cont", kit_kinds()),
                 vialatch::Error);
    EXPECT_THROW(vialatch::read_spice(scratch.write("under.spice", text("0.125u")), "vi_cont", kit_kinds()),
                 vialatch::Error);
}
