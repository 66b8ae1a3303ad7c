#include <gtest/gtest.h>

#include "common/error.hpp"
#include "logic/expression.hpp"
#include "switchlevel/model.hpp"

namespace probearc::switchlevel {
namespace {

using netlist::Cell;
using netlist::Device;
using netlist::Polarity;

// HAND-BUILT CELLS
Device fet(const std::string& name, const std::string& drain, const std::string& gate,
           const std::string& source) {
  Device device;
  device.name = name;
  device.polarity = name.at(0) == 'P' ? Polarity::P : Polarity::N;
  device.model = device.polarity == Polarity::P ? "sg13_lv_pmos" : "sg13_lv_nmos";
  device.drain = drain;
  device.gate = gate;
  device.source = source;
  device.bulk = device.polarity == Polarity::P ? "VDD" : "VSS";
  device.w = 1e-6;
  device.l = 130e-9;
  device.file = "hand";
  return device;
}

Cell cell(const std::string& name, std::vector<std::string> ports, std::vector<Device> devices) {
  Cell result;
  result.name = name;
  result.ports = std::move(ports);
  result.devices = std::move(devices);
  result.format = netlist::Format::Spice;
  result.file = "hand";
  result.line = 1;
  return result;
}

void add_inverter(std::vector<Device>& devices, const std::string& tag, const std::string& in,
                  const std::string& out) {
  devices.push_back(fet("P" + tag, out, in, "VDD"));
  devices.push_back(fet("N" + tag, out, in, "VSS"));
}

Cell inverter() {
  std::vector<Device> devices;
  add_inverter(devices, "0", "A", "Y");
  return cell("inv", {"Y", "A", "VDD", "VSS"}, devices);
}

// Pull-up on A and pull-down on B, so A=0 B=1 fights and A=1 B=0 floats
Cell fight(bool buffered) {
  std::vector<Device> devices{fet("P0", buffered ? "n1" : "Y", "A", "VDD"),
                              fet("N0", buffered ? "n1" : "Y", "B", "VSS")};
  if (buffered) add_inverter(devices, "1", "n1", "Y");
  return cell("fight", {"Y", "A", "B", "VDD", "VSS"}, devices);
}

// 2:1 mux, transmission gates between inverted data and the output inverter
Cell tg_mux() {
  std::vector<Device> devices;
  add_inverter(devices, "0", "A", "ab");
  add_inverter(devices, "1", "B", "bb");
  add_inverter(devices, "2", "S", "sb");
  devices.push_back(fet("N3", "ab", "sb", "m"));
  devices.push_back(fet("P3", "ab", "S", "m"));
  devices.push_back(fet("N4", "bb", "S", "m"));
  devices.push_back(fet("P4", "bb", "sb", "m"));
  add_inverter(devices, "5", "m", "Y");
  return cell("tgmux", {"Y", "A", "B", "S", "VDD", "VSS"}, devices);
}

std::string row_string(const logic::TruthTable& table) {
  std::string rows;
  for (std::uint32_t row = 0; row < table.rows(); ++row) rows += table.at(row);
  return rows;
}

std::string expected(const std::string& expression, const std::vector<std::string>& names) {
  return row_string(logic::Expression::parse(expression).table(names));
}

Cell kit_cell(const std::string& name) {
  return netlist::read_cell(netlist::default_netlist_path(), name);
}

// EVALUATION
TEST(SwitchlevelEvaluate, Inverter) {
  const Model model(inverter());
  EXPECT_EQ(model.inputs(), std::vector<std::string>{"A"});
  EXPECT_EQ(model.outputs(), std::vector<std::string>{"Y"});
  EXPECT_EQ(row_string(model.truth_table("Y")), "10");
}

TEST(SwitchlevelEvaluate, FightIsXAndFloatIsZ) {
  const Model model(fight(false));
  EXPECT_EQ(row_string(model.truth_table("Y")), "1ZX0");
}

TEST(SwitchlevelEvaluate, XAndZGatesGiveX) {
  const Model model(fight(true));
  EXPECT_EQ(row_string(model.truth_table("Y")), "0XX1");

  const Model single(inverter());
  EXPECT_EQ(single.evaluate({{"A", Level::X}}).at("Y"), Level::X);
  EXPECT_EQ(single.evaluate({{"A", Level::Z}}).at("Y"), Level::X);
}

TEST(SwitchlevelEvaluate, UnknownGateThatCannotMatter) {
  const Cell nand = cell("nand", {"Y", "A", "B", "VDD", "VSS"},
                         {fet("P0", "Y", "A", "VDD"), fet("P1", "Y", "B", "VDD"),
                          fet("N0", "Y", "A", "n1"), fet("N1", "n1", "B", "VSS")});
  const Model model(nand);
  EXPECT_EQ(model.evaluate({{"A", Level::Zero}, {"B", Level::X}}).at("Y"), Level::One);
  EXPECT_EQ(model.evaluate({{"A", Level::One}, {"B", Level::X}}).at("Y"), Level::X);
  EXPECT_EQ(model.evaluate({{"A", Level::X}, {"B", Level::Zero}}).at("Y"), Level::One);
}

TEST(SwitchlevelEvaluate, TransmissionGateMux) {
  const Model model(tg_mux());
  EXPECT_EQ(row_string(model.truth_table("Y")), expected("(!S&A)|(S&B)", {"A", "B", "S"}));
}

TEST(SwitchlevelEvaluate, TransmissionGateOutputFloatsWhenOff) {
  std::vector<Device> devices;
  add_inverter(devices, "0", "A", "ab");
  add_inverter(devices, "1", "S", "sb");
  devices.push_back(fet("N2", "ab", "S", "Y"));
  devices.push_back(fet("P2", "ab", "sb", "Y"));
  const Model model(cell("tg", {"Y", "A", "S", "VDD", "VSS"}, devices));
  EXPECT_EQ(row_string(model.truth_table("Y")), "ZZ10");
}

TEST(SwitchlevelEvaluate, UnknownGateLimit) {
  auto wide = [](int count) {
    std::vector<std::string> ports{"Y"};
    std::vector<Device> devices{fet("P0", "Y", "EN", "VDD")};
    for (int i = 0; i < count; ++i) {
      const std::string pin = "I" + std::to_string(i);
      ports.push_back(pin);
      devices.push_back(fet("N" + std::to_string(i), "Y", pin, "VSS"));
    }
    ports.insert(ports.end(), {"EN", "VDD", "VSS"});
    const Model model(cell("wide", ports, devices));
    std::map<std::string, Level> inputs{{"EN", Level::One}};
    for (int i = 0; i < count; ++i) inputs["I" + std::to_string(i)] = Level::X;
    return model.evaluate(inputs).at("Y");
  };
  EXPECT_EQ(wide(12), Level::X);
  EXPECT_THROW(wide(13), Error);
}

TEST(SwitchlevelEvaluate, GarbledRequestsThrow) {
  const Model model(inverter());
  EXPECT_THROW(model.evaluate(std::map<std::string, Level>{}), Error);
  EXPECT_THROW(model.evaluate({{"A", Level::One}, {"Q", Level::One}}), Error);
  EXPECT_NO_THROW(model.evaluate(1u));
  EXPECT_THROW(model.evaluate(2u), Error);
  EXPECT_THROW(model.truth_table("A"), Error);
  EXPECT_THROW(Model(cell("norail", {"Y", "A", "VDD"}, {fet("P0", "Y", "A", "VDD")})), Error);
}

// SEQUENTIAL REFUSAL
TEST(SwitchlevelGraph, LatchIsRefused) {
  const Cell latch = cell("srlatch", {"Q", "QN", "R", "S", "VDD", "VSS"},
                          {fet("P0", "p0", "R", "VDD"), fet("P1", "Q", "QN", "p0"),
                           fet("N0", "Q", "R", "VSS"), fet("N1", "Q", "QN", "VSS"),
                           fet("P2", "p2", "S", "VDD"), fet("P3", "QN", "Q", "p2"),
                           fet("N2", "QN", "S", "VSS"), fet("N3", "QN", "Q", "VSS")});
  try {
    Model model(latch);
    FAIL() << "latch was accepted";
  } catch (const Error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("srlatch"), std::string::npos) << message;
    EXPECT_NE(message.find("sequential"), std::string::npos) << message;
  }
}

TEST(SwitchlevelGraph, SelfFeedbackIsRefused) {
  std::vector<Device> devices;
  add_inverter(devices, "0", "A", "Y");
  devices.push_back(fet("P1", "Y", "Y", "VDD"));
  EXPECT_THROW(Model(cell("keeper", {"Y", "A", "VDD", "VSS"}, devices)), Error);
}

// COMPONENTS AND PATHS
TEST(SwitchlevelGraph, XnorComponents) {
  const Model model(kit_cell("sg13g2_xnor2_1"));
  ASSERT_EQ(model.components().size(), 2u);
  EXPECT_EQ(model.components()[0].nets, (std::vector<std::string>{"net1", "net2"}));
  EXPECT_EQ(model.components()[1].nets, (std::vector<std::string>{"Y", "net3", "net4"}));
  EXPECT_EQ(model.components()[1].gates, (std::vector<std::string>{"A", "B", "net1"}));
  EXPECT_EQ(model.component_of("Y").devices.size(), 6u);
  EXPECT_THROW(model.component_of("VDD"), Error);
}

TEST(SwitchlevelGraph, NorPaths) {
  const Model model(kit_cell("sg13g2_nor4_2"));
  EXPECT_EQ(model.paths_to_supply("Y", 0),
            (std::vector<Path>{{"XP3", "XP2", "XP1", "XP0"}}));
  EXPECT_TRUE(model.paths_to_ground("Y", 0).empty());
  EXPECT_EQ(model.paths_to_ground("Y", 0b0101), (std::vector<Path>{{"XN0"}, {"XN2"}}));
  EXPECT_TRUE(model.paths_to_supply("Y", 0b0101).empty());
  EXPECT_THROW(model.paths("Y", "net1", 0), Error);
}

TEST(SwitchlevelGraph, AoiPaths) {
  const Model model(kit_cell("sg13g2_a221oi_1"));
  EXPECT_EQ(model.paths_to_ground("Y", 0b11111),
            (std::vector<Path>{{"XN0", "XN1"}, {"XN2", "XN3"}, {"XN4"}}));
  // only B2 high: both pull-up paths run through XP2 and XP1
  EXPECT_EQ(model.paths_to_supply("Y", 0b01000),
            (std::vector<Path>{{"XP2", "XP1", "XP0"}, {"XP2", "XP1", "XP3"}}));
}

TEST(SwitchlevelGraph, RemovedSeriesDeviceLeavesAnOpen) {
  Model model(kit_cell("sg13g2_a221oi_1"));
  const std::vector<std::string> names{"A1", "A2", "B1", "B2", "C1"};
  EXPECT_EQ(row_string(model.truth_table("Y")), expected("!((A1&A2)|(B1&B2)|C1)", names));

  model.remove_device("XN0");
  EXPECT_EQ(model.devices().size(), 9u);
  EXPECT_THROW(model.device("XN0"), Error);
  EXPECT_EQ(model.truth_table("Y").at(0b00011), 'Z');
  EXPECT_EQ(model.truth_table("Y").at(0b10011), '0');
  EXPECT_THROW(model.remove_device("XN0"), Error);
}

TEST(SwitchlevelGraph, RemovalSplitsComponent) {
  Model model(kit_cell("sg13g2_ebufn_2"));
  const std::size_t before = model.components().size();
  EXPECT_EQ(model.component_of("Z").devices.size(), 4u);

  model.remove_device("XN2");
  EXPECT_EQ(model.components().size(), before + 1);
  EXPECT_EQ(model.component_of("Z").devices, (std::vector<std::string>{"XP2", "XP3"}));
  EXPECT_EQ(model.component_of("net4").devices, std::vector<std::string>{"XN3"});
  EXPECT_EQ(row_string(model.truth_table("Z")), "Z1ZZ");
}

// KIT CELLS
TEST(SwitchlevelKit, TruthTablesOfTheFirstSix) {
  const std::vector<std::pair<std::string, std::string>> functions{
      {"sg13g2_xnor2_1", "!(A^B)"},
      {"sg13g2_nor4_2", "!(A|B|C|D)"},
      {"sg13g2_a221oi_1", "!((A1&A2)|(B1&B2)|C1)"},
      {"sg13g2_mux4_1", "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"},
  };
  for (const auto& [name, function] : functions) {
    const Model model(kit_cell(name));
    ASSERT_EQ(model.outputs().size(), 1u) << name;
    EXPECT_EQ(row_string(model.truth_table(model.outputs()[0])),
              expected(function, model.inputs()))
        << name;
  }

  const Model buffer(kit_cell("sg13g2_ebufn_2"));
  EXPECT_EQ(buffer.inputs(), (std::vector<std::string>{"A", "TE_B"}));
  EXPECT_EQ(row_string(buffer.truth_table("Z")), "01ZZ");
  const Model inverter(kit_cell("sg13g2_einvn_8"));
  EXPECT_EQ(row_string(inverter.truth_table("Z")), "10ZZ");
}

TEST(SwitchlevelKit, CdlGivesTheSameTables) {
  const std::string cdl =
      netlist::default_netlist_path().substr(0, netlist::default_netlist_path().rfind("/spice/")) +
      "/cdl/sg13g2_stdcell.cdl";
  for (const char* name : {"sg13g2_ebufn_2", "sg13g2_einvn_8", "sg13g2_mux4_1",
                           "sg13g2_a221oi_1", "sg13g2_xnor2_1", "sg13g2_nor4_2"}) {
    const Model spice(kit_cell(name));
    const Model other(netlist::read_cell(cdl, name));
    ASSERT_EQ(spice.inputs(), other.inputs()) << name;
    for (const auto& output : spice.outputs()) {
      EXPECT_EQ(row_string(spice.truth_table(output)), row_string(other.truth_table(output)))
          << name;
    }
  }
}

}  // namespace
}  // namespace probearc::switchlevel
