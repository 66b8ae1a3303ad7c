#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include "arcs/discovery.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"
#include "vmin/judge.hpp"

namespace probearc::vmin {
namespace {

CellPlan kit_plan(const std::string& name) {
  netlist::Cell cell = netlist::read_cell(netlist::default_netlist_path(), name);
  switchlevel::Model model(cell);
  return plan_cell(model, arcs::discover(model), cell);
}

std::uint32_t bit_of(const CellPlan& plan, const std::string& pin) {
  auto found = std::find(plan.inputs.begin(), plan.inputs.end(), pin);
  if (found == plan.inputs.end()) throw Error(pin + " is not an input of " + plan.cell);
  return 1U << (found - plan.inputs.begin());
}

bool is_set(const CellPlan& plan, std::uint32_t vector, const std::string& pin) {
  return (vector & bit_of(plan, pin)) != 0;
}

std::vector<const ArcPlan*> arcs_of(const CellPlan& plan, const std::string& related, const std::string& timing_type) {
  std::vector<const ArcPlan*> found;
  for (const auto& arc : plan.arcs) {
    if (arc.arc.related_pin == related && arc.arc.timing_type == timing_type) found.push_back(&arc);
  }
  return found;
}

// Words of the first line that starts with `first`, empty when none does
std::vector<std::string> line_starting(const std::string& text, const std::string& first) {
  for (const auto& line : split_lines(text)) {
    auto words = split_words(line);
    if (!words.empty() && words[0] == first) return words;
  }
  return {};
}

// PLANS
TEST(VminPlan, InverterHasOneArcOfTwoLevelChecks) {
  CellPlan plan = kit_plan("sg13g2_inv_1");

  ASSERT_EQ(plan.arcs.size(), 1U);
  EXPECT_EQ(plan.arcs[0].arc.related_pin, "A");
  EXPECT_EQ(plan.arcs[0].arc.output, "Y");
  ASSERT_EQ(plan.arcs[0].checks.size(), 2U);
  ASSERT_EQ(plan.checks.size(), 2U);
  ASSERT_EQ(plan.probes.size(), 2U);

  std::map<std::uint32_t, char> expected;
  for (std::size_t index : plan.arcs[0].checks) {
    const Check& check = plan.checks.at(index);
    expected[check.vector] = check.expected;
    const Probe& probe = plan.probes.at(check.probe);
    EXPECT_EQ(probe.role, Role::level);
    EXPECT_EQ(probe.vector, check.vector);
    EXPECT_EQ(probe.output, "Y");
  }
  EXPECT_EQ(expected, (std::map<std::uint32_t, char>{{0U, '1'}, {1U, '0'}}));
}

TEST(VminPlan, Nand2SideStateAndLevelsFollowItsFunction) {
  CellPlan plan = kit_plan("sg13g2_nand2_1");

  auto from_a = arcs_of(plan, "A", "combinational");
  ASSERT_EQ(from_a.size(), 1U);
  const ArcPlan& arc = *from_a[0];
  EXPECT_EQ(arc.arc.output, "Y");
  ASSERT_EQ(arc.arc.states.size(), 1U);
  EXPECT_EQ(arc.arc.states[0].values, (std::map<std::string, bool>{{"B", true}}));
  ASSERT_EQ(arc.checks.size(), 2U);

  std::vector<bool> related_levels;
  for (std::size_t index : arc.checks) {
    const Check& check = plan.checks.at(index);
    EXPECT_TRUE(is_set(plan, check.vector, "B")) << vector_text(plan, check.vector);
    related_levels.push_back(is_set(plan, check.vector, "A"));
  }
  std::sort(related_levels.begin(), related_levels.end());
  EXPECT_EQ(related_levels, (std::vector<bool>{false, true}));

  for (const auto& check : plan.checks) {
    bool high = !(is_set(plan, check.vector, "A") && is_set(plan, check.vector, "B"));
    EXPECT_EQ(check.expected, high ? '1' : '0') << vector_text(plan, check.vector);
    EXPECT_EQ(plan.probes.at(check.probe).role, Role::level);
  }
}

TEST(VminPlan, Ebufn2DisabledChecksHoldBothRailsAgainstTheEnabledDriver) {
  CellPlan plan = kit_plan("sg13g2_ebufn_2");
  const std::uint32_t enable = bit_of(plan, "TE_B");

  for (const std::string timing_type : {"three_state_disable", "three_state_enable"}) {
    auto arcs = arcs_of(plan, "TE_B", timing_type);
    ASSERT_EQ(arcs.size(), 1U) << timing_type;
    int disabled = 0;
    for (std::size_t index : arcs[0]->checks) {
      const Check& check = plan.checks.at(index);
      std::string where = timing_type + " " + vector_text(plan, check.vector);
      if (!is_set(plan, check.vector, "TE_B")) {
        EXPECT_EQ(check.expected, is_set(plan, check.vector, "A") ? '1' : '0') << where;
        EXPECT_EQ(plan.probes.at(check.probe).role, Role::level) << where;
        continue;
      }
      ++disabled;
      EXPECT_EQ(check.expected, 'Z') << where;
      const Probe& low = plan.probes.at(check.probe);
      const Probe& high = plan.probes.at(check.hold_high);
      const Probe& enabled = plan.probes.at(check.enabled);
      EXPECT_EQ(low.role, Role::hold_low) << where;
      EXPECT_EQ(high.role, Role::hold_high) << where;
      EXPECT_EQ(low.vector, check.vector) << where;
      EXPECT_EQ(high.vector, check.vector) << where;
      EXPECT_EQ(enabled.vector, check.vector ^ enable) << where;
      // The driver is held at the rail opposite to the level it drives
      Role opposite = is_set(plan, check.vector, "A") ? Role::hold_low : Role::hold_high;
      EXPECT_EQ(enabled.role, opposite) << where;
      EXPECT_EQ(low.output, "Z");
      EXPECT_EQ(high.output, "Z");
      EXPECT_EQ(enabled.output, "Z");
    }
    EXPECT_EQ(disabled, 2) << timing_type;
  }

  auto data = arcs_of(plan, "A", "combinational");
  ASSERT_EQ(data.size(), 1U);
  ASSERT_FALSE(data[0]->checks.empty());
  for (std::size_t index : data[0]->checks) {
    const Check& check = plan.checks.at(index);
    EXPECT_NE(check.expected, 'Z') << vector_text(plan, check.vector);
    EXPECT_EQ(plan.probes.at(check.probe).role, Role::level) << vector_text(plan, check.vector);
  }
}

// DECK LINES
// One copy of the cell, so that a Monte Carlo sample judges one drawn cell;
// the three-state output reaches its hold source through a switched resistor
TEST(VminProbeLines, Ebufn2HasOneCopyAndASwitchedHold) {
  CellPlan plan = kit_plan("sg13g2_ebufn_2");
  std::string text = probe_lines(plan);

  std::vector<std::string> instance = line_starting(text, "Xcl");
  ASSERT_EQ(instance.size(), plan.ports.size() + 2) << text;
  for (std::size_t port = 0; port < plan.ports.size(); ++port) {
    const std::string& name = plan.ports[port];
    std::string net = name == plan.supply ? "vdd" : name == plan.ground ? "vss" : "cl_" + name;
    EXPECT_EQ(instance[port + 1], net);
  }
  EXPECT_EQ(instance.back(), "sg13g2_ebufn_2");
  std::size_t instances = 0;
  for (const auto& line : split_lines(text)) instances += !line.empty() && line[0] == 'X';
  EXPECT_EQ(instances, 1u) << text;

  // Input rails follow the supply node
  for (const auto& input : plan.inputs) {
    EXPECT_FALSE(line_starting(text, "Bcl_" + input).empty()) << input;
    EXPECT_NE(text.find("V = v(vdd) * v(lcl_" + input + ")"), std::string::npos) << input;
    EXPECT_FALSE(line_starting(text, "VLcl_" + input).empty()) << input;
  }

  std::vector<std::string> hold = line_starting(text, "RHOLD");
  ASSERT_EQ(hold.size(), 4u) << text;
  EXPECT_EQ(hold[1], "cl_Z");
  EXPECT_DOUBLE_EQ(std::strtod(hold[3].c_str(), nullptr), kFreeResistance);
  EXPECT_NE(text.find("BHOLD hold_b 0 V = v(vdd) * v(lhold)"), std::string::npos) << text;
  EXPECT_FALSE(line_starting(text, "VHOLD").empty());
}

TEST(VminProbeLines, InverterHasNoHold) {
  CellPlan plan = kit_plan("sg13g2_inv_1");
  std::string text = probe_lines(plan);

  EXPECT_FALSE(line_starting(text, "Xcl").empty()) << text;
  EXPECT_EQ(text.find("HOLD"), std::string::npos) << text;
}

TEST(VminQuery, SetsTheProbeVectorHoldAndVdd) {
  const double vdd = 0.1234567;
  for (const std::string cell : {"sg13g2_ebufn_2", "sg13g2_nand2_1"}) {
    CellPlan plan = kit_plan(cell);
    bool tristate = cell == "sg13g2_ebufn_2";
    for (std::size_t index = 0; index < plan.probes.size(); ++index) {
      const Probe& probe = plan.probes[index];
      std::string where = cell + " probe " + std::to_string(index) + " " + vector_text(plan, probe.vector);
      std::string text = query_commands(plan, index, vdd);

      std::map<std::string, std::string> altered;
      for (const auto& line : split_lines(text)) {
        auto words = split_words(line);
        if (words.empty() || words[0] != "alter") continue;
        ASSERT_EQ(words.size(), 3U) << where << ": " << line;
        std::string value = words[2].rfind("dc=", 0) == 0 ? words[2].substr(3) : words[2];
        EXPECT_TRUE(altered.emplace(words[1], value).second) << where << ": " << words[1] << " twice";
      }

      ASSERT_EQ(altered.size(), plan.inputs.size() + 1 + (tristate ? 2 : 0)) << where << "\n" << text;
      for (const auto& input : plan.inputs) {
        std::string source = "VLcl_" + input;
        ASSERT_TRUE(altered.count(source)) << where << ": no " << source;
        EXPECT_EQ(altered[source], is_set(plan, probe.vector, input) ? "1" : "0") << where << " " << source;
      }
      ASSERT_TRUE(altered.count("VDD")) << where;
      EXPECT_DOUBLE_EQ(std::strtod(altered["VDD"].c_str(), nullptr), vdd) << where;
      if (tristate) {
        double resistance = std::strtod(altered["RHOLD"].c_str(), nullptr);
        EXPECT_DOUBLE_EQ(resistance, probe.role == Role::level ? kFreeResistance : kHeldResistance) << where;
        EXPECT_EQ(altered["VLHOLD"], probe.role == Role::hold_high ? "1" : "0") << where;
      }

      std::string reading = probe.role == Role::level ? "v(cl_" + probe.output + ")" : "i(VHOLD)";
      EXPECT_NE(text.find("let reading = " + reading + "\n"), std::string::npos) << where << "\n" << text;
      EXPECT_FALSE(line_starting(text, "op").empty()) << where;
    }
  }
}

// REPLIES
class VminReply : public ::testing::Test {
 protected:
  double parse(const std::string& reply, double vdd = 0.118506) { return parse_reply(reply, plan_, 0, vdd); }

  CellPlan plan_ = kit_plan("sg13g2_inv_1");
};

TEST_F(VminReply, CleanReplyGivesTheReading) {
  std::string reply =
      "ngspice 12 -> op\n"
      "probearc q vdd = 0.118506\n"
      "probearc q reading = 0.107525\n";
  EXPECT_DOUBLE_EQ(parse(reply), 0.107525);
  EXPECT_DOUBLE_EQ(parse("probearc q reading = -2.5e-09\r\nprobearc q vdd = 1.185060e-01\r\n"), -2.5e-09);
}

TEST_F(VminReply, GarbledLinesThrow) {
  const std::string vdd_line = "probearc q vdd = 0.118506\n";
  EXPECT_THROW(parse(vdd_line + "probearc q reading 0.1\n"), Error);
  EXPECT_THROW(parse(vdd_line + "probearc q reading = abc\n"), Error);
  EXPECT_THROW(parse(vdd_line + "probearc q reading = nan\n"), Error);
  EXPECT_THROW(parse(vdd_line + "probearc q reading = inf\n"), Error);
  EXPECT_THROW(parse(vdd_line + "probearc q reading = 0.1 V\n"), Error);
}

TEST_F(VminReply, MissingValuesThrow) {
  // ngspice's reply when the output node is absent
  std::string absent =
      "Warning from checkvalid: vector cl_y is not available or has zero length.\n"
      "Error: RHS \"v(cl_y)\" invalid\n"
      "probearc q vdd = 0.118506\n"
      "probearc q reading =\n"
      "Error: &reading: no such variable.\n";
  EXPECT_THROW(parse(absent), Error);
  EXPECT_THROW(parse("probearc q vdd = 0.118506\n"), Error);
  EXPECT_THROW(parse("probearc q reading = 0.107525\n"), Error);
  EXPECT_THROW(parse(""), Error);
}

TEST_F(VminReply, EchoOfAnotherVddThrows) {
  const std::string reading = "probearc q reading = 0.107525\n";
  EXPECT_THROW(parse("probearc q vdd = 0.12\n" + reading, 0.1185), Error);

  auto echo = [&](double share) {
    char text[64];
    std::snprintf(text, sizeof text, "probearc q vdd = %.9g\n", 0.1185 * (1 + share));
    return text + reading;
  };
  EXPECT_NO_THROW(parse(echo(0.9e-5), 0.1185));
  EXPECT_NO_THROW(parse(echo(-0.9e-5), 0.1185));
  EXPECT_THROW(parse(echo(1.1e-5), 0.1185), Error);
  EXPECT_THROW(parse(echo(-1.1e-5), 0.1185), Error);
}

TEST_F(VminReply, RepeatedOrUnknownValuesThrow) {
  const std::string clean = "probearc q vdd = 0.118506\nprobearc q reading = 0.107525\n";
  EXPECT_THROW(parse(clean + "probearc q reading = 0.107525\n"), Error);
  EXPECT_THROW(parse(clean + "probearc q vdd = 0.118506\n"), Error);
  EXPECT_THROW(parse(clean + "probearc q other = 1\n"), Error);
}

// JUDGEMENT OF ONE CHECK
Values readings(std::vector<double> values) {
  return [values](std::size_t probe) { return values.at(probe); };
}

Check level_check(char expected) {
  Check check;
  check.output = "Y";
  check.expected = expected;
  check.probe = 0;
  return check;
}

// At 625 mV both limits are exact in doubles, so equality is judged
TEST(VminJudgeCheck, HighLevelLimitIsNinetyPercent) {
  const double vdd = 0.625;
  Check high = level_check('1');
  EXPECT_TRUE(judge_check(high, vdd, readings({0.9 * vdd})).pass);
  EXPECT_TRUE(judge_check(high, vdd, readings({vdd})).pass);
  Outcome below = judge_check(high, vdd, readings({0.9 * vdd - 1e-9}));
  EXPECT_FALSE(below.pass);
  EXPECT_FALSE(below.why.empty());
  EXPECT_FALSE(judge_check(high, vdd, readings({0.0})).pass);
}

TEST(VminJudgeCheck, LowLevelLimitIsTenPercent) {
  const double vdd = 0.625;
  Check low = level_check('0');
  EXPECT_TRUE(judge_check(low, vdd, readings({0.1 * vdd})).pass);
  EXPECT_TRUE(judge_check(low, vdd, readings({0.0})).pass);
  Outcome above = judge_check(low, vdd, readings({0.1 * vdd + 1e-9}));
  EXPECT_FALSE(above.pass);
  EXPECT_FALSE(above.why.empty());
  EXPECT_FALSE(judge_check(low, vdd, readings({vdd})).pass);
}

TEST(VminJudgeCheck, DisabledCurrentLimitIsTenPercentOnEitherHold) {
  Check check;
  check.output = "Z";
  check.expected = 'Z';
  check.probe = 0;
  check.hold_high = 1;
  check.enabled = 2;
  const double enabled = -2.0e-6;  // A, into the opposite rail's hold source

  for (double share : {0.099, 0.05}) {
    EXPECT_TRUE(judge_check(check, 0.12, readings({share * 2.0e-6, -0.01 * 2.0e-6, enabled})).pass) << share;
    EXPECT_TRUE(judge_check(check, 0.12, readings({0.01 * 2.0e-6, -share * 2.0e-6, enabled})).pass) << share;
  }
  Outcome on_low = judge_check(check, 0.12, readings({0.101 * 2.0e-6, -0.01 * 2.0e-6, enabled}));
  Outcome on_high = judge_check(check, 0.12, readings({0.01 * 2.0e-6, -0.101 * 2.0e-6, enabled}));
  EXPECT_FALSE(on_low.pass);
  EXPECT_FALSE(on_high.pass);
  EXPECT_NEAR(on_low.value, 0.101, 1e-12);
  EXPECT_NEAR(on_high.value, 0.101, 1e-12);
  EXPECT_FALSE(on_low.why.empty());

  EXPECT_FALSE(judge_check(check, 0.12, readings({0.0, 0.0, 0.0})).pass);
  EXPECT_FALSE(judge_check(check, 0.12, readings({1e-12, 1e-12, 0.0})).pass);
}

}  // namespace
}  // namespace probearc::vmin
