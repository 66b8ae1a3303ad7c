#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::characterise;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::vector<std::string> xnor2_ports{"Y", "A", "B", "VDD", "VSS"};

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_bench_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

Options options_in(const fs::path& folder, const std::string& decks = source + "/decks") {
  Options options;
  options.netlist = netlist::default_netlist_path();
  options.decks_dir = decks;
  options.out_dir = folder.string();
  options.workers = 2;
  return options;
}

Stimulus xnor2_rising(double slew, double load) {
  Stimulus s;
  s.side = {{"B", true}};
  s.slew = slew;
  s.load = load;
  s.rises_with_input = true;
  plan_stimulus(s, 300e-12, 400e-12);
  return s;
}

// A whole deck with one point, run apart from the templates
spice::PointResult run_deck(const fs::path& folder, const std::string& name, const std::string& text,
                            const std::string& tag, const std::vector<std::string>& results,
                            const std::map<std::string, double>& expected = {}) {
  spice::Setup setup;
  setup.run_root = (folder / name).string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = name;
  deck.text = text;
  deck.points = {{tag, expected, 1e-3, results}};
  return runner.run(deck).points.front();
}

spice::PointResult run_case(const fs::path& folder, const std::string& name, const std::string& tag,
                            const std::vector<std::string>& results) {
  std::string text = spice::render(read(source + "/tests/cases/characterise/" + name + ".sp"),
                                   {{"netlist", netlist::default_netlist_path()}}, name + ".sp");
  return run_deck(folder, name, text, tag, results);
}

// Our rising output edge within 1% of a deck written by hand, in delay and
// transition, and our falling edge more than 5% away, which catches a factor
// of 2 and a swapped edge.
void expect_rise_agrees(const Edges& ours, const spice::PointResult& hand) {
  ASSERT_TRUE(hand.ok) << hand.error;
  double delay = hand.values.at("delay");
  double transition = hand.values.at("transition");
  EXPECT_NEAR(ours.cell_rise, delay, 0.01 * delay);
  EXPECT_NEAR(ours.rise_transition, transition, 0.01 * transition);
  EXPECT_GT(std::fabs(ours.cell_fall - delay), 0.05 * delay);
}

}  // namespace

// SECOND DECK
// One delay and one slew of xnor2_1 against a deck written apart from the
// templates: one edge, a fixed 0.5 ps step, crossing times measured with `when`.
TEST(ArcBench, Xnor2DelayAndSlewAgreeWithAnIndependentDeck) {
  auto folder = scratch("independent");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  std::vector<std::string> errors;
  auto ours = characteriser.measure("sg13g2_xnor2_1", xnor2_ports, "A", "Y", {xnor2_rising(200e-12, 50e-15)}, &errors);
  ASSERT_TRUE(ours.front()) << (errors.empty() ? "" : errors.front());

  expect_rise_agrees(*ours.front(), run_case(folder, "xnor2_independent", "single", {"delay", "transition"}));
  fs::remove_all(folder);
}

// EDGE FROM DC
// nor4_2 A falling with Y rising starts from the DC operating point of A high.
// An edge that follows the opposite one in the same transient starts from a
// stack still charged by it and was 10% faster here (162.3 ps against 179.4 ps).
TEST(ArcBench, Nor4RiseFromDcAgreesWithAnIndependentDeck) {
  auto folder = scratch("dc_start");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus s;
  s.side = {{"B", false}, {"C", false}, {"D", false}};
  s.slew = 285e-12;
  s.load = 3.65e-15;
  s.rises_with_input = false;
  plan_stimulus(s, 180e-12, 200e-12);
  std::vector<std::string> errors;
  auto ours = characteriser.measure("sg13g2_nor4_2", {"Y", "A", "B", "C", "D", "VDD", "VSS"}, "A", "Y", {s}, &errors);
  ASSERT_TRUE(ours.front()) << (errors.empty() ? "" : errors.front());

  // The deck written by hand for the replay's own test serves here too, with
  // the driver waveform at 285 ps from the same file
  const auto waveform = spice::read_driver_waveform(source + "/decks/driver_waveform.txt", 0.2, 0.8);
  const std::string hand = spice::render(read(source + "/tests/cases/checks/nor4_2_a_fall.sp"),
                                         {{"netlist", netlist::default_netlist_path()},
                                          {"edge", spice::pwl_numbers(waveform, 100e-12, 475e-12, 1.2, 0)}},
                                         "nor4_2_a_fall.sp");
  expect_rise_agrees(*ours.front(), run_deck(folder, "nor4_2_a_fall", hand, "hand", {"delay", "transition"}));
  fs::remove_all(folder);
}

// SLOW CORNER
// inv_1 at slow_1p08V_125C against a deck written apart from the templates,
// at the second slew and the first load of the kit's delay template. The
// first load is taken because at 1.08 V the ss devices lie close to their
// temperature inversion, and at the second load (23.4 fF) the falling delay
// moves by only 0.6% between 25 C and 125 C, which a 1% bound cannot see.
namespace {

struct SlowEdges {
  double cell_rise, cell_fall, rise_transition, fall_transition;
};

SlowEdges run_slow_case(const fs::path& folder, const std::string& name, double temperature, double supply) {
  const auto waveform = spice::read_driver_waveform(source + "/decks/driver_waveform.txt", 0.2, 0.8);
  std::string text = spice::render(read(source + "/tests/cases/characterise/inv_1_slow_independent.sp"),
                                   {{"netlist", netlist::default_netlist_path()},
                                    {"temperature", spice::deck_number(temperature)},
                                    {"supply", spice::deck_number(supply)},
                                    {"up_edge", spice::pwl_numbers(waveform, 100e-12, 161e-12, 0, supply)},
                                    {"down_edge", spice::pwl_numbers(waveform, 100e-12, 161e-12, supply, 0)}},
                                   "inv_1_slow_independent.sp");
  auto result = run_deck(folder, name, text, "single", {"cell_rise", "cell_fall", "rise_transition", "fall_transition"},
                         {{"vdd", supply}});
  if (!result.ok) throw Error(name + ": " + result.error);
  const auto& values = result.values;
  return {values.at("cell_rise"), values.at("cell_fall"), values.at("rise_transition"), values.at("fall_transition")};
}

void record_ps(const std::string& key, double seconds) {
  ::testing::Test::RecordProperty(key, std::to_string(seconds * 1e12));
}

}  // namespace

TEST(ArcBench, Inv1AtSlowCornerAgreesWithAnIndependentDeck) {
  const Corner corner = corner_named("slow_1p08V_125C");
  const double tolerance = 0.01;

  // Thresholds, derate and point of the hand deck
  auto header = liberty::read_header(shipped_liberty_path(corner));
  EXPECT_EQ(header.input_threshold_pct_rise, 50);
  EXPECT_EQ(header.input_threshold_pct_fall, 50);
  EXPECT_EQ(header.output_threshold_pct_rise, 50);
  EXPECT_EQ(header.output_threshold_pct_fall, 50);
  EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
  EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
  EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
  EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
  EXPECT_EQ(header.slew_derate_from_library, 1);
  ASSERT_GE(header.slew_index.size(), 2u);
  ASSERT_FALSE(header.load_index.empty());
  const double slew = header.slew_index[1] * header.time_unit_seconds;
  const double load = header.load_index[0] * header.capacitance_unit_farads;
  ASSERT_NEAR(slew, 96.6e-12, 1e-16);
  ASSERT_NEAR(load, 1e-15, 1e-20);

  // Our edges
  auto folder = scratch("slow_corner");
  Characteriser characteriser(corner, options_in(folder));
  Stimulus s;
  s.slew = slew;
  s.load = load;
  s.rises_with_input = false;
  plan_stimulus(s, 55e-12, 30e-12);
  std::vector<std::string> errors;
  auto ours = characteriser.measure("sg13g2_inv_1", {"Y", "A", "VDD", "VSS"}, "A", "Y", {s}, &errors);
  ASSERT_TRUE(ours.front()) << (errors.empty() ? "" : errors.front());
  const Edges& edges = *ours.front();

  // The hand deck at the corner, at 25 C and at 1.2 V
  const SlowEdges hand = run_slow_case(folder, "inv_1_slow", corner.temperature, corner.vdd);
  const SlowEdges cool = run_slow_case(folder, "inv_1_slow_25C", 25, corner.vdd);
  const SlowEdges high = run_slow_case(folder, "inv_1_slow_1p2V", corner.temperature, 1.2);

  EXPECT_NEAR(edges.cell_rise, hand.cell_rise, tolerance * hand.cell_rise);
  EXPECT_NEAR(edges.cell_fall, hand.cell_fall, tolerance * hand.cell_fall);
  EXPECT_NEAR(edges.rise_transition, hand.rise_transition, tolerance * hand.rise_transition);
  EXPECT_NEAR(edges.fall_transition, hand.fall_transition, tolerance * hand.fall_transition);

  // The hand deck's delays are 9.5% (fall) and 10.9% (rise) longer at 25 C
  // and 17.6% and 17.1% shorter at 1.2 V. The shift must be twice the bound,
  // so that a temperature or supply not applied misses it despite our own
  // error at that condition.
  for (const SlowEdges& other : {cool, high}) {
    EXPECT_GT(std::fabs(other.cell_rise - hand.cell_rise), 2 * tolerance * hand.cell_rise);
    EXPECT_GT(std::fabs(other.cell_fall - hand.cell_fall), 2 * tolerance * hand.cell_fall);
  }

  record_ps("ours_cell_rise_ps", edges.cell_rise);
  record_ps("ours_cell_fall_ps", edges.cell_fall);
  record_ps("ours_rise_transition_ps", edges.rise_transition);
  record_ps("ours_fall_transition_ps", edges.fall_transition);
  record_ps("hand_cell_rise_ps", hand.cell_rise);
  record_ps("hand_cell_fall_ps", hand.cell_fall);
  record_ps("hand_rise_transition_ps", hand.rise_transition);
  record_ps("hand_fall_transition_ps", hand.fall_transition);
  record_ps("hand_25C_cell_rise_ps", cool.cell_rise);
  record_ps("hand_25C_cell_fall_ps", cool.cell_fall);
  record_ps("hand_1p2V_cell_rise_ps", high.cell_rise);
  record_ps("hand_1p2V_cell_fall_ps", high.cell_fall);
  fs::remove_all(folder);
}

// ONE EDGE ASKED FOR
// The other edge is not run and stays NaN, so no table can take it by mistake.
TEST(ArcBench, OneEdgeLeavesTheOtherNaN) {
  auto folder = scratch("one_edge");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus s = xnor2_rising(100e-12, 10e-15);
  s.fall = false;
  long before = characteriser.transients();
  std::vector<std::string> errors;
  auto result = characteriser.measure("sg13g2_xnor2_1", xnor2_ports, "A", "Y", {s}, &errors);
  ASSERT_TRUE(result.front()) << (errors.empty() ? "" : errors.front());
  EXPECT_GT(result.front()->cell_rise, 0);
  EXPECT_TRUE(std::isnan(result.front()->cell_fall));
  EXPECT_TRUE(std::isnan(result.front()->fall_transition));
  EXPECT_EQ(characteriser.transients() - before, 1);

  s.rise = false;
  EXPECT_THROW(characteriser.measure("sg13g2_xnor2_1", xnor2_ports, "A", "Y", {s}, &errors), Error);
  fs::remove_all(folder);
}

// WINDOW RETRIES
// xnor2_1 driving 300 fF needs several ns to settle within 1% of the rail.
// A window a tenth of that settles on the third try (16 times); a hundredth
// does not, and the point fails with its reason.
TEST(ArcBench, WindowRetriesStopAfterTwoRetries) {
  auto folder = scratch("retry");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus third_try = xnor2_rising(18.6e-12, 300e-15);
  third_try.window = 0.7e-9;
  third_try.max_step = 10e-12;
  Stimulus never = third_try;
  never.window = 0.07e-9;
  std::vector<std::string> errors;
  auto results = characteriser.measure("sg13g2_xnor2_1", xnor2_ports, "A", "Y", {third_try, never}, &errors);
  EXPECT_TRUE(results[0]);
  EXPECT_FALSE(results[1]);
  ASSERT_EQ(errors.size(), 1u);
  bool window_reason = errors.front().find("not settled") != std::string::npos ||
                       errors.front().find("out of interval") != std::string::npos;
  EXPECT_TRUE(window_reason) << errors.front();
  fs::remove_all(folder);
}

// A STOP MET ON THE LAST STEP
// inv_1 at tt, A rising into 50 fF at 18.6 ps and 1 ps steps: with a window
// of 219.6 ps the output reaches the stop level (0.12 V, after 74.4 ps) on
// the last step of the first point's transient, which then ends at its stop
// time with the stop met. The second point of the same session must still
// give every measure, and the same edge as the first. With the templates of
// a56f82e ngspice kept that stop pending and stopped the second point at
// time zero (tests/cases/spice/inv_1_last_step_pending.txt is that log).
TEST(ArcBench, StopMetOnTheLastStepLeavesTheNextPointWhole) {
  auto folder = scratch("last_step");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus hit;
  hit.slew = 18.6e-12;
  hit.load = 50e-15;
  hit.rises_with_input = false;
  hit.rise = false;
  hit.max_step = 1e-12;
  hit.window = 219.6e-12;
  Stimulus next = hit;
  next.window = 200e-12;
  long before = characteriser.transients();
  std::vector<std::string> errors;
  auto results = characteriser.measure("sg13g2_inv_1", {"Y", "A", "VDD", "VSS"}, "A", "Y", {hit, next}, &errors);
  EXPECT_TRUE(results[0]) << (errors.empty() ? "" : errors.front());
  ASSERT_TRUE(results[1]) << (errors.empty() ? "" : errors.back());
  // The first output is still at 0.1195 V when its transient ends, so that
  // point runs again with four times its window, in a deck of its own
  EXPECT_EQ(characteriser.transients() - before, 3);
  if (results[0]) {
    EXPECT_NEAR(results[1]->cell_fall, results[0]->cell_fall, 1e-3 * results[0]->cell_fall);
  }

  // The case still hits: the first point's transient met its stop and was
  // not interrupted before its results
  std::string log = read((folder / "runs/tt/worker0/sg13g2_inv_1.A.Y.1.log").string());
  auto begin = log.find("probearc begin p0f");
  auto result = log.find("probearc p0f delay =");
  ASSERT_NE(begin, std::string::npos);
  ASSERT_NE(result, std::string::npos);
  std::string first = log.substr(begin, result - begin);
  EXPECT_NE(first.find("condition met: stop"), std::string::npos) << first;
  EXPECT_EQ(first.find("simulation interrupted"), std::string::npos) << first;
  // and the second point gave its delay in that same session
  auto second = log.find("probearc p1f delay = ");
  ASSERT_NE(second, std::string::npos);
  EXPECT_NE(std::string("0123456789").find(log[second + 21]), std::string::npos) << log.substr(second, 40);
  fs::remove_all(folder);
}

// A WRONG SENSE
// The output does not start where the requested edge needs it, so the point fails.
TEST(ArcBench, SwappedSenseFails) {
  auto folder = scratch("sense");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus wrong = xnor2_rising(100e-12, 10e-15);
  wrong.rises_with_input = false;
  std::vector<std::string> errors;
  auto results = characteriser.measure("sg13g2_xnor2_1", xnor2_ports, "A", "Y", {wrong}, &errors);
  EXPECT_FALSE(results.front());
  ASSERT_EQ(errors.size(), 1u);
  EXPECT_NE(errors.front().find(".log"), std::string::npos) << errors.front();
  fs::remove_all(folder);
}

// A GARBLED MEASUREMENT
// A copy of the deck templates with one measure aimed at a net that does not
// exist must fail the point, never return a number.
TEST(ArcBench, GarbledMeasureFails) {
  auto folder = scratch("garbled");
  fs::path decks = folder / "decks";
  fs::create_directories(decks);
  for (const auto& entry : fs::directory_iterator(source + "/decks")) fs::copy(entry.path(), decks / entry.path().filename());
  std::string point = read((decks / "arc_point.ctl").string());
  const std::string original = "meas tran transition trig v({{output}})";
  auto at = point.find(original);
  ASSERT_NE(at, std::string::npos);
  point.replace(at, original.size(), "meas tran transition trig v(nowhere)");
  std::ofstream((decks / "arc_point.ctl").string()) << point;

  Characteriser characteriser(corner_named("tt"), options_in(folder, decks.string()));
  std::vector<std::string> errors;
  auto results = characteriser.measure("sg13g2_xnor2_1", xnor2_ports, "A", "Y", {xnor2_rising(100e-12, 10e-15)}, &errors);
  EXPECT_FALSE(results.front());
  EXPECT_EQ(errors.size(), 1u);
  fs::remove_all(folder);
}

TEST(ArcBench, MissingTemplateOrCornerFails) {
  auto folder = scratch("missing");
  EXPECT_THROW(Characteriser(corner_named("tt"), options_in(folder, (folder / "nodecks").string())), Error);
  EXPECT_THROW(corner_named("nokit"), Error);
  fs::remove_all(folder);
}

// The shipped header of each Liberty corner is at its supply and temperature,
// and one moved by a volt or by a degree is refused.
TEST(CornerHeader, DisagreeingVoltageOrTemperatureFails) {
  for (const auto& name : liberty_corner_names()) {
    const Corner corner = corner_named(name);
    const liberty::Header header = liberty::read_header(shipped_liberty_path(corner));
    EXPECT_NO_THROW(check_corner_header(header, corner, name));

    liberty::Header moved = header;
    moved.nom_voltage += 0.01;
    EXPECT_THROW(check_corner_header(moved, corner, name), Error) << name;
    moved = header;
    moved.nom_temperature += 1;
    EXPECT_THROW(check_corner_header(moved, corner, name), Error) << name;
  }
  const liberty::Header typical = liberty::read_header(shipped_liberty_path(corner_named("tt")));
  EXPECT_THROW(check_corner_header(typical, corner_named("slow_1p08V_125C"), "tt header"), Error);
  EXPECT_THROW(shipped_liberty_path(corner_named("ss")), Error);
}

TEST(LefArea, ReadsTheFootprintAndRefusesAnUnknownCell) {
  EXPECT_NEAR(lef_area(kit_lef_path(), "sg13g2_xnor2_1"), 3.84 * 3.78, 1e-9);
  EXPECT_THROW(lef_area(kit_lef_path(), "sg13g2_nocell_1"), Error);
  EXPECT_THROW(lef_area("/nonexistent.lef", "sg13g2_xnor2_1"), Error);
}

// PIN CAPACITANCE, SECOND METHOD
// Charge over swing for a ramp against the time the pin takes to reach 63.2%
// of VDD through 20 kohm (one RC constant). The gate capacitance is not
// linear, so the two agree to about 10%, which still catches a factor of 2.
TEST(PinCapacitance, Xnor2AAgreesWithAnRcChargeTime) {
  auto folder = scratch("capacitance");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  auto [rise, fall] = characteriser.input_capacitance("sg13g2_xnor2_1", xnor2_ports, "A", {"Y"}, {{{"B", true}}}, ChargeWindow::swing);

  auto result = run_case(folder, "xnor2_pin_rc", "rc", {"capacitance"});
  ASSERT_TRUE(result.ok) << result.error;
  double rc = result.values.at("capacitance");

  EXPECT_GT(rise, 1e-15);
  EXPECT_NEAR(rise, rc, 0.2 * rc);
  EXPECT_NEAR(fall, rise, 0.2 * rise);
  fs::remove_all(folder);
}

// PIN CAPACITANCE OF AN INPUT, SECOND DECK
// nor4_2 A (B=C=D=0, the one state in which it controls Y) against
// tests/cases/characterise/nor4_2_pin_charge.sp, written apart: one edge per
// source, the threshold crossing found with `when` on the pin, a fixed 0.2 ps
// step. Each edge's mean of the charge over swing to 50% and over the whole
// edge agrees within 0.5%, and the same deck shows what the figure is for:
// inv_1 into a capacitor of four times it is within 10% of inv_1 into four of
// the pins themselves (about 8% slow, as the pin draws a Miller charge that no
// capacitor does), where four times the charge over swing of the whole edge
// is more than 13% slow.
TEST(PinCapacitance, Nor4AInputAgreesWithAnIndependentDeckAndStandsForItsDelay) {
  auto folder = scratch("capacitance_nor4");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  const std::vector<std::string> nor4_ports{"Y", "A", "B", "C", "D", "VDD", "VSS"};
  const std::map<std::string, bool> state{{"B", false}, {"C", false}, {"D", false}};
  const auto [rise, fall] = characteriser.input_capacitance("sg13g2_nor4_2", nor4_ports, "A", {"Y"}, {state}, ChargeWindow::delay_weighted);
  const auto [rise_swing, fall_swing] =
      characteriser.input_capacitance("sg13g2_nor4_2", nor4_ports, "A", {"Y"}, {state}, ChargeWindow::swing);

  const auto waveform = spice::read_driver_waveform(source + "/decks/driver_waveform.txt", 0.2, 0.8);
  auto deck_with = [&](double load_rise, double load_fall, const std::string& name) {
    std::string text = spice::render(read(source + "/tests/cases/characterise/nor4_2_pin_charge.sp"),
                                     {{"netlist", netlist::default_netlist_path()},
                                      {"up_edge", spice::pwl_numbers(waveform, 100e-12, 161e-12, 0, 1.2)},
                                      {"down_edge", spice::pwl_numbers(waveform, 3.6e-9, 161e-12, 1.2, 0)},
                                      {"load_rise", spice::deck_number(4 * load_rise)},
                                      {"load_fall", spice::deck_number(4 * load_fall)}},
                                     "nor4_2_pin_charge.sp");
    auto result = run_deck(folder, name, text, "charge",
                           {"rise_to_threshold", "rise_swing", "fall_to_threshold", "fall_swing", "pins_fall_delay",
                            "cap_fall_delay", "pins_rise_delay", "cap_rise_delay"});
    EXPECT_TRUE(result.ok) << result.error;
    return result.values;
  };
  const auto ours = deck_with(rise, fall, "ours");
  // Four parts of the charge up to the threshold to one part of the whole edge
  const double hand_rise = (4 * ours.at("rise_to_threshold") + ours.at("rise_swing")) / 5;
  const double hand_fall = (4 * ours.at("fall_to_threshold") + ours.at("fall_swing")) / 5;
  std::cout << "nor4_2 A: ours " << rise * 1e15 << " / " << fall * 1e15 << " fF, deck " << hand_rise * 1e15 << " / "
            << hand_fall * 1e15 << " fF; swing " << rise_swing * 1e15 << " / " << fall_swing * 1e15 << " fF\n";
  EXPECT_NEAR(rise, hand_rise, 0.005 * hand_rise);
  EXPECT_NEAR(fall, hand_fall, 0.005 * hand_fall);
  EXPECT_NEAR(rise_swing, ours.at("rise_swing"), 0.005 * rise_swing);
  EXPECT_NEAR(fall_swing, ours.at("fall_swing"), 0.005 * fall_swing);
  // Up to the threshold the pin draws less than over the whole edge
  EXPECT_LT(ours.at("rise_to_threshold"), 0.85 * ours.at("rise_swing"));
  EXPECT_LT(ours.at("fall_to_threshold"), 0.85 * ours.at("fall_swing"));

  for (const auto& edge : {std::string("fall"), std::string("rise")}) {
    const double pins = ours.at("pins_" + edge + "_delay");
    std::cout << "inv_1 into four pins " << edge << ": " << pins * 1e12 << " ps, into four times ours "
              << ours.at("cap_" + edge + "_delay") * 1e12 << " ps\n";
    EXPECT_NEAR(ours.at("cap_" + edge + "_delay"), pins, 0.10 * pins) << edge;
  }
  const auto swing = deck_with(rise_swing, fall_swing, "swing");
  for (const auto& edge : {std::string("fall"), std::string("rise")})
    EXPECT_GT(swing.at("cap_" + edge + "_delay"), 1.13 * swing.at("pins_" + edge + "_delay")) << edge;
  fs::remove_all(folder);
}

TEST(PinCapacitance, NoSideStateFails) {
  auto folder = scratch("capacitance_none");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  EXPECT_THROW(characteriser.input_capacitance("sg13g2_xnor2_1", xnor2_ports, "A", {"Y"}, {}, ChargeWindow::delay_weighted), Error);
  fs::remove_all(folder);
}
