#include <algorithm>
#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <regex>
#include <set>
#include <sstream>

#include "arcs/discovery.hpp"
#include "common/error.hpp"
#include "logic/expression.hpp"

namespace probearc::arcs {
namespace {

const std::string handmade = std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/arcs/handmade.spice";

Discovery kit_discovery(const std::string& name) {
  return discover(netlist::read_cell(netlist::default_netlist_path(), name));
}

std::string kit_liberty_text() {
  std::string path = netlist::default_netlist_path();
  path = path.substr(0, path.rfind("/spice/")) + "/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
  std::ifstream file(path);
  if (!file) throw Error("cannot read " + path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return buffer.str();
}

// Attribute of a kit cell's output pin, empty when the pin has none
std::string kit_attribute(const std::string& cell, const std::string& pin,
                          const std::string& attribute) {
  static const std::string text = kit_liberty_text();
  const std::regex cell_start("cell\\s*\\(\\s*\"?" + cell + "\"?\\s*\\)");
  std::smatch match;
  if (!std::regex_search(text, match, cell_start)) throw Error("kit has no cell " + cell);
  const std::size_t begin = match.position(0);
  const std::size_t end = text.find("cell (", begin + 1);
  const std::string block = text.substr(begin, end - begin);

  const std::size_t pin_at = block.find("pin (" + pin + ")");
  if (pin_at == std::string::npos) throw Error("kit cell " + cell + " has no pin " + pin);
  const std::string pin_text = block.substr(pin_at, block.find("timing ()", pin_at) - pin_at);
  const std::regex value(attribute + "\\s*:\\s*\"([^\"]*)\"");
  return std::regex_search(pin_text, match, value) ? match[1].str() : "";
}

std::vector<std::string> signatures(const Discovery& discovery, const std::string& pin) {
  std::vector<std::string> list;
  for (const auto& arc : discovery.arcs) {
    if (arc.related_pin != pin) continue;
    list.push_back(arc.related_pin + ">" + arc.output + " " + arc.timing_type + " " +
                   arc.timing_sense + " [" + arc.when + "] " + std::to_string(arc.states.size()));
  }
  return list;
}

// States of the when arcs add up to the unconditional arc
void expect_cubes_partition(const Discovery& discovery, const std::string& pin,
                            const std::string& type) {
  const Arc* whole = nullptr;
  std::vector<const Arc*> parts;
  for (const auto& arc : discovery.arcs) {
    if (arc.related_pin != pin || arc.timing_type != type) continue;
    if (arc.when.empty()) whole = &arc;
    else parts.push_back(&arc);
  }
  ASSERT_NE(whole, nullptr);
  std::size_t total = 0;
  for (const Arc* part : parts) {
    total += part->states.size();
    const auto when = logic::Expression::parse(part->when);
    for (const auto& state : part->states) EXPECT_TRUE(when.evaluate(state.values)) << part->when;
  }
  EXPECT_EQ(total, whole->states.size()) << pin;
}

// EVERY EXPRESSION IN THE KIT LIBERTY
TEST(ArcsKit, ParserReadsEveryKitExpression) {
  const std::string text = kit_liberty_text();
  const std::regex attribute(R"re(\b(function|three_state|when)\s*:\s*"([^"]*)")re");
  std::set<std::string> kinds;
  std::size_t count = 0;
  for (auto it = std::sregex_iterator(text.begin(), text.end(), attribute);
       it != std::sregex_iterator(); ++it) {
    const std::string expression = (*it)[2];
    EXPECT_NO_THROW({
      const auto parsed = logic::Expression::parse(expression);
      parsed.table(parsed.pins());
    }) << expression;
    kinds.insert((*it)[1]);
    ++count;
  }
  EXPECT_GT(count, 1000u);
  EXPECT_EQ(kinds, (std::set<std::string>{"function", "three_state", "when"}));
}

// FUNCTIONS AGAINST THE KIT LIBERTY
TEST(ArcsKit, FunctionsMatchTheKit) {
  for (const char* name : {"sg13g2_ebufn_2", "sg13g2_einvn_8", "sg13g2_mux4_1",
                           "sg13g2_a221oi_1", "sg13g2_xnor2_1", "sg13g2_nor4_2"}) {
    const Discovery discovery = kit_discovery(name);
    EXPECT_TRUE(discovery.problems.empty()) << name;
    ASSERT_EQ(discovery.outputs.size(), 1u) << name;
    const Output& output = discovery.outputs[0];
    const std::string function = kit_attribute(name, output.name, "function");
    const std::string three_state = kit_attribute(name, output.name, "three_state");
    ASSERT_FALSE(function.empty()) << name;
    EXPECT_TRUE(logic::equivalent(output.function, function, discovery.inputs))
        << name << ": " << output.function << " against " << function;
    EXPECT_EQ(output.three_state.empty(), three_state.empty()) << name;
    if (!three_state.empty()) {
      EXPECT_TRUE(logic::equivalent(output.three_state, three_state, discovery.inputs)) << name;
    }
  }
}

// ARCS OF THE FIRST SIX CELLS
TEST(ArcsKit, Xnor2) {
  const Discovery discovery = kit_discovery("sg13g2_xnor2_1");
  EXPECT_EQ(signatures(discovery, "A"),
            (std::vector<std::string>{"A>Y combinational non_unate [] 2",
                                      "A>Y combinational negative_unate [!B] 1",
                                      "A>Y combinational positive_unate [B] 1"}));
  EXPECT_EQ(signatures(discovery, "B"),
            (std::vector<std::string>{"B>Y combinational non_unate [] 2",
                                      "B>Y combinational negative_unate [!A] 1",
                                      "B>Y combinational positive_unate [A] 1"}));
}

TEST(ArcsKit, Nor4) {
  const Discovery discovery = kit_discovery("sg13g2_nor4_2");
  ASSERT_EQ(discovery.arcs.size(), 4u);
  for (const auto& arc : discovery.arcs) {
    EXPECT_EQ(arc.timing_sense, "negative_unate");
    EXPECT_EQ(arc.timing_type, "combinational");
    EXPECT_TRUE(arc.when.empty());
    ASSERT_EQ(arc.states.size(), 1u);
    for (const auto& [pin, value] : arc.states[0].values) EXPECT_FALSE(value) << pin;
    EXPECT_EQ(arc.on_rise[0], std::make_pair('1', '0'));
  }
  EXPECT_EQ(discovery.arcs[0].related_pin, "A");
  EXPECT_EQ(discovery.arcs[3].related_pin, "D");
}

TEST(ArcsKit, A221oi) {
  const Discovery discovery = kit_discovery("sg13g2_a221oi_1");
  for (const auto& arc : discovery.arcs) EXPECT_EQ(arc.timing_sense, "negative_unate");
  EXPECT_EQ(signatures(discovery, "A1"),
            (std::vector<std::string>{"A1>Y combinational negative_unate [] 3",
                                      "A1>Y combinational negative_unate [A2&!B1&!C1] 2",
                                      "A1>Y combinational negative_unate [A2&B1&!B2&!C1] 1"}));
  const auto c1 = signatures(discovery, "C1");
  ASSERT_EQ(c1.size(), 5u);
  EXPECT_EQ(c1[0], "C1>Y combinational negative_unate [] 9");
  for (const char* pin : {"A1", "A2", "B1", "B2", "C1"}) {
    expect_cubes_partition(discovery, pin, "combinational");
  }
}

TEST(ArcsKit, Mux4) {
  const Discovery discovery = kit_discovery("sg13g2_mux4_1");
  EXPECT_EQ(signatures(discovery, "A0"),
            std::vector<std::string>{"A0>X combinational positive_unate [] 8"});
  EXPECT_EQ(signatures(discovery, "A3"),
            std::vector<std::string>{"A3>X combinational positive_unate [] 8"});
  EXPECT_EQ(signatures(discovery, "S0"),
            (std::vector<std::string>{"S0>X combinational non_unate [] 16",
                                      "S0>X combinational positive_unate [!A0&A1&!S1] 4",
                                      "S0>X combinational positive_unate [!A2&A3&S1] 4",
                                      "S0>X combinational negative_unate [A0&!A1&!S1] 4",
                                      "S0>X combinational negative_unate [A2&!A3&S1] 4"}));
  EXPECT_EQ(signatures(discovery, "S1"),
            (std::vector<std::string>{"S1>X combinational non_unate [] 16",
                                      "S1>X combinational positive_unate [!A0&A2&!S0] 4",
                                      "S1>X combinational positive_unate [!A1&A3&S0] 4",
                                      "S1>X combinational negative_unate [A0&!A2&!S0] 4",
                                      "S1>X combinational negative_unate [A1&!A3&S0] 4"}));
  expect_cubes_partition(discovery, "S0", "combinational");
  expect_cubes_partition(discovery, "S1", "combinational");
}

TEST(ArcsKit, Ebufn2) {
  const Discovery discovery = kit_discovery("sg13g2_ebufn_2");
  EXPECT_EQ(signatures(discovery, "A"),
            std::vector<std::string>{"A>Z combinational positive_unate [] 1"});
  EXPECT_EQ(signatures(discovery, "TE_B"),
            (std::vector<std::string>{"TE_B>Z three_state_disable positive_unate [] 2",
                                      "TE_B>Z three_state_enable negative_unate [] 2"}));
  const Arc& data = discovery.arcs[0];
  EXPECT_FALSE(data.states[0].values.at("TE_B"));
  EXPECT_EQ(data.on_rise[0], std::make_pair('0', '1'));
  const Arc& disable = discovery.arcs[1];
  ASSERT_EQ(disable.states.size(), 2u);
  EXPECT_FALSE(disable.states[0].values.at("A"));
  EXPECT_EQ(disable.on_rise[0], std::make_pair('0', 'Z'));
  EXPECT_EQ(disable.on_rise[1], std::make_pair('1', 'Z'));
}

TEST(ArcsKit, Einvn8) {
  const Discovery discovery = kit_discovery("sg13g2_einvn_8");
  EXPECT_EQ(signatures(discovery, "A"),
            std::vector<std::string>{"A>Z combinational negative_unate [] 1"});
  EXPECT_EQ(signatures(discovery, "TE_B"),
            (std::vector<std::string>{"TE_B>Z three_state_disable positive_unate [] 2",
                                      "TE_B>Z three_state_enable negative_unate [] 2"}));
  EXPECT_EQ(discovery.arcs[1].on_rise[0], std::make_pair('1', 'Z'));
}

TEST(ArcsEdges, TriStateEdgesOfEbufn2) {
  const Discovery discovery = kit_discovery("sg13g2_ebufn_2");
  const Arc& data = discovery.arcs[0];
  const Arc& disable = discovery.arcs[1];
  const Arc& enable = discovery.arcs[2];
  auto pairs = [](const std::vector<StateEdge>& edges) {
    std::vector<std::pair<bool, bool>> out;
    for (const auto& edge : edges) out.emplace_back(edge.input_rises, edge.output_rises);
    return out;
  };
  using Pairs = std::vector<std::pair<bool, bool>>;
  EXPECT_EQ(pairs(state_edges(data, 0)), (Pairs{{true, true}, {false, false}}));
  // TE_B rising lets go of Z: A=0 was pulling low, so 0 to Z is the rise table
  EXPECT_EQ(pairs(state_edges(disable, 0)), (Pairs{{true, true}}));
  EXPECT_EQ(pairs(state_edges(disable, 1)), (Pairs{{true, false}}));
  // TE_B falling drives Z to A
  EXPECT_EQ(pairs(state_edges(enable, 0)), (Pairs{{false, false}}));
  EXPECT_EQ(pairs(state_edges(enable, 1)), (Pairs{{false, true}}));
}

TEST(ArcsEdges, ActiveHighEnableRisesWithItsPin) {
  const Discovery discovery = discover(netlist::read_cell(handmade, "einv_en"));
  auto found = std::find_if(discovery.arcs.begin(), discovery.arcs.end(),
                            [](const Arc& arc) { return arc.timing_type == "three_state_enable"; });
  ASSERT_NE(found, discovery.arcs.end());
  const Arc& enable = *found;
  EXPECT_TRUE(state_edges(enable, 0).front().input_rises);
  EXPECT_TRUE(state_edges(enable, 0).front().output_rises);
}

TEST(ArcsEdges, LevelsThatDoNotFitTheTypeThrow) {
  Arc arc;
  arc.related_pin = "A";
  arc.output = "Z";
  arc.states.resize(1);
  arc.on_rise = {{'0', 'Z'}};
  arc.timing_type = "combinational";
  EXPECT_THROW(state_edges(arc, 0), Error);
  arc.on_rise = {{'0', '1'}};
  arc.timing_type = "three_state_enable";
  EXPECT_THROW(state_edges(arc, 0), Error);
  arc.timing_type = "three_state_disable";
  EXPECT_THROW(state_edges(arc, 0), Error);
  arc.timing_type = "three_state";
  arc.on_rise = {{'Z', '1'}};
  EXPECT_THROW(state_edges(arc, 0), Error);
  EXPECT_THROW(state_edges(arc, 1), std::out_of_range);
}

// HAND-MADE CELLS
TEST(ArcsHandmade, ActiveHighEnableFlipsTheSenses) {
  const Discovery discovery = discover(netlist::read_cell(handmade, "einv_en"));
  EXPECT_EQ(discovery.outputs[0].three_state, "!EN");
  EXPECT_EQ(signatures(discovery, "EN"),
            (std::vector<std::string>{"EN>Z three_state_disable negative_unate [] 2",
                                      "EN>Z three_state_enable positive_unate [] 2"}));
  EXPECT_EQ(discovery.arcs[1].on_rise[0], std::make_pair('Z', '1'));
}

TEST(ArcsHandmade, FightIsListed) {
  const Discovery discovery = discover(netlist::read_cell(handmade, "fight_1"));
  ASSERT_EQ(discovery.problems.size(), 1u);
  EXPECT_NE(discovery.problems[0].find("A=0 B=1"), std::string::npos) << discovery.problems[0];
  EXPECT_NE(discovery.problems[0].find("fight_1"), std::string::npos);
}

TEST(ArcsHandmade, LatchIsRefused) {
  EXPECT_THROW(discover(netlist::read_cell(handmade, "srlatch")), Refusal);
}

TEST(ArcsKit, FillAndDecapAreRefusedForWantOfAnOutput) {
  for (const char* name : {"sg13g2_fill_1", "sg13g2_decap_4"}) {
    const auto cell = netlist::read_cell(netlist::default_netlist_path(), name);
    try {
      discover(cell);
      ADD_FAILURE() << name << " was accepted";
    } catch (const Refusal& refusal) {
      EXPECT_EQ(refusal.reason(), std::string("cell ") + name + " has no output, so there is no logic to characterise");
      EXPECT_EQ(refusal.line(), cell.line);
    }
  }
}

// OPEN DEVICE
TEST(ArcsFault, OpenSeriesNfetChangesTheFunction) {
  const auto cell = netlist::read_cell(netlist::default_netlist_path(), "sg13g2_a221oi_1");
  const std::string kit = "!((A1*A2)+(B1*B2)+C1)";
  const std::vector<std::string> names{"A1", "A2", "B1", "B2", "C1"};
  ASSERT_TRUE(logic::equivalent(discover(cell).outputs[0].function, kit, names));

  switchlevel::Model model(cell);
  model.remove_device("XN0");
  const Discovery broken = discover(model);
  EXPECT_FALSE(logic::equivalent(broken.outputs[0].function, kit, names))
      << broken.outputs[0].function;
  EXPECT_FALSE(broken.outputs[0].three_state.empty());
}

// JSON AND TEXT
TEST(ArcsJson, RoundTrip) {
  for (const char* name : {"sg13g2_ebufn_2", "sg13g2_mux4_1", "sg13g2_xnor2_1"}) {
    const Discovery discovery = kit_discovery(name);
    const nlohmann::json json = to_json(discovery);
    const Discovery back = from_json(json);
    EXPECT_EQ(to_json(back), json) << name;
    EXPECT_EQ(to_text(back), to_text(discovery)) << name;
  }
  const Discovery fight = discover(netlist::read_cell(handmade, "fight_1"));
  EXPECT_EQ(from_json(to_json(fight)).problems, fight.problems);
}

TEST(ArcsJson, MissingFieldThrows) {
  const nlohmann::json json = to_json(kit_discovery("sg13g2_ebufn_2"));
  for (const char* key : {"cell", "inputs", "outputs", "arcs", "problems"}) {
    nlohmann::json broken = json;
    broken.erase(key);
    EXPECT_THROW(from_json(broken), Error) << key;
  }
  for (const char* key : {"related_pin", "output", "timing_type", "timing_sense", "when",
                          "states", "on_rise"}) {
    nlohmann::json broken = json;
    broken["arcs"][0].erase(key);
    EXPECT_THROW(from_json(broken), Error) << key;
  }
  nlohmann::json broken = json;
  broken["outputs"][0].erase("three_state");
  EXPECT_THROW(from_json(broken), Error);
}

TEST(ArcsJson, GarbledFieldThrows) {
  const nlohmann::json json = to_json(kit_discovery("sg13g2_ebufn_2"));
  auto edited = [&](const std::function<void(nlohmann::json&)>& edit) {
    nlohmann::json copy = json;
    edit(copy);
    return copy;
  };
  EXPECT_NO_THROW(from_json(json));
  EXPECT_THROW(from_json(nlohmann::json::array()), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["cell"] = 3; })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["timing_sense"] = "unate"; })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["timing_type"] = "setup_rising"; })),
               Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["related_pin"] = "Q"; })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["on_rise"][0] = "0X"; })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["on_rise"][0] = "011"; })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][1]["on_rise"].erase(1); })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["states"][0].erase("TE_B"); })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["states"][0]["TE_B"] = 0; })), Error);
  EXPECT_THROW(from_json(edited([](auto& j) { j["arcs"][0]["states"][0]["A"] = false; })), Error);
}

TEST(ArcsText, ListsFunctionsAndArcs) {
  const std::string text = to_text(kit_discovery("sg13g2_ebufn_2"));
  EXPECT_NE(text.find("cell sg13g2_ebufn_2"), std::string::npos);
  EXPECT_NE(text.find("pin Z function \"A\" three_state \"TE_B\""), std::string::npos) << text;
  EXPECT_NE(text.find("three_state_enable"), std::string::npos);
  const std::string xnor = to_text(kit_discovery("sg13g2_xnor2_1"));
  EXPECT_NE(xnor.find("\"!B\""), std::string::npos) << xnor;
}

TEST(ArcsOrder, Deterministic) {
  const Discovery first = kit_discovery("sg13g2_a221oi_1");
  const Discovery second = kit_discovery("sg13g2_a221oi_1");
  EXPECT_EQ(to_json(first), to_json(second));
  for (std::size_t i = 1; i < first.arcs.size(); ++i) {
    const auto& a = first.arcs[i - 1];
    const auto& b = first.arcs[i];
    if (a.related_pin == b.related_pin && a.timing_type == b.timing_type) {
      EXPECT_LT(a.when, b.when);
    }
  }
}

}  // namespace
}  // namespace probearc::arcs
