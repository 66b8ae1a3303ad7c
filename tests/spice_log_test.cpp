#include <fstream>
#include <sstream>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/spice.hpp"

using probearc::Error;
using probearc::spice::parse_log;
using probearc::spice::Point;

namespace {

const std::string deck_path = "/runs/tt/worker0/inv_1.sp";
const std::string log_path = "/runs/tt/worker0/inv_1.log";

std::string read_case(const std::string& name) {
  std::ifstream in(std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/spice/" + name);
  if (!in) throw std::runtime_error("missing test case " + name);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Both points of inv_1.sp, with the loads that make_logs.sh requested.
std::vector<Point> inverter_points(double load_p1 = 5e-15, double load_p2 = 20e-15) {
  Point p1{"p1", {{"load", load_p1}}, 1e-3, {"tphl", "tf"}};
  Point p2{"p2", {{"load", load_p2}}, 1e-3, {"tphl", "tf"}};
  return {p1, p2};
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the log");
  return text.replace(at, from.size(), to);
}

std::string drop_line(const std::string& text, const std::string& line) {
  return replace(text, line + "\n", "");
}

bool mentions(const std::string& error, const std::string& part) {
  return error.find(part) != std::string::npos;
}

}  // namespace

// CLEAN LOG
TEST(SpiceLog, CleanLogGivesEveryValue) {
  auto points = parse_log(read_case("inv_1_clean.txt"), inverter_points(), deck_path, log_path).points;
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].tag, "p1");
  EXPECT_EQ(points[1].tag, "p2");
  ASSERT_TRUE(points[0].ok) << points[0].error;
  ASSERT_TRUE(points[1].ok) << points[1].error;
  EXPECT_DOUBLE_EQ(points[0].values.at("tphl"), 2.73095e-11);
  EXPECT_DOUBLE_EQ(points[0].values.at("echo_load"), 5e-15);
  EXPECT_DOUBLE_EQ(points[1].values.at("tf"), 6.43691e-11);
  EXPECT_DOUBLE_EQ(points[1].values.at("echo_load"), 2e-14);
}

// GARBLED LOGS
TEST(SpiceLog, ValueThatIsNotANumberFails) {
  std::string log = replace(read_case("inv_1_clean.txt"), "p1 tphl = 2.73095E-11", "p1 tphl = 2.73O95E-11");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_TRUE(points[0].values.empty());
  EXPECT_TRUE(mentions(points[0].error, "tphl holds no number"));
  EXPECT_TRUE(mentions(points[0].error, deck_path));
  EXPECT_TRUE(mentions(points[0].error, log_path));
  EXPECT_TRUE(points[1].ok) << points[1].error;
}

TEST(SpiceLog, TwoNumbersOnAResultLineFail) {
  std::string log = replace(read_case("inv_1_clean.txt"), "p2 tf = 6.43691E-11", "p2 tf = 6.43691E-11 1");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
}

TEST(SpiceLog, MissingEndMarkerFails) {
  std::string log = drop_line(read_case("inv_1_clean.txt"), "probearc end p1");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_TRUE(mentions(points[0].error, "end marker is missing"));
  EXPECT_TRUE(points[1].ok) << points[1].error;
}

TEST(SpiceLog, MissingBeginMarkerFails) {
  std::string log = drop_line(read_case("inv_1_clean.txt"), "probearc begin p2");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "begin marker is missing"));
}

TEST(SpiceLog, MissingResultLineFails) {
  std::string log = drop_line(read_case("inv_1_clean.txt"), "probearc p2 tf = 6.43691E-11");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "result tf is missing"));
}

TEST(SpiceLog, ResultPrintedTwiceFails) {
  std::string log = replace(read_case("inv_1_clean.txt"), "probearc end p1",
                            "probearc p1 tphl = 3E-11\nprobearc end p1");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_TRUE(points[1].ok) << points[1].error;
}

TEST(SpiceLog, ResultOutsideMarkersFails) {
  std::string log = drop_line(read_case("inv_1_clean.txt"), "probearc p2 tphl = 6.08011E-11");
  log = replace(log, "ngspice-45 done", "probearc p2 tphl = 6.08011E-11\nngspice-45 done");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
}

TEST(SpiceLog, EmptyLogFailsEveryPoint) {
  auto points = parse_log("", inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_FALSE(points[1].ok);
}

// NGSPICE ERRORS
TEST(SpiceLog, FailedMeasureBetweenMarkersFails) {
  auto points = parse_log(read_case("inv_1_bad_measure.txt"), inverter_points(), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "out of interval"));
}

// The misspelt alterparam leaves the 5 fF load in place, so the echo is
// checked against 5 fF here and only the error line can fail the point.
TEST(SpiceLog, FailedAlterparamFailsDespiteCleanNumber) {
  std::string log = read_case("inv_1_bad_alterparam.txt");
  ASSERT_TRUE(mentions(log, "probearc p2 tphl = 2.73095E-11"));
  auto points = parse_log(log, inverter_points(5e-15, 5e-15), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "parameter 'cll' not found"));
}

TEST(SpiceLog, FatalErrorFailsEveryPoint) {
  auto points = parse_log(read_case("inv_1_bad_section.txt"), inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "session failed"));
}

TEST(SpiceLog, MissingDoneLineFailsEveryPoint) {
  std::string log = drop_line(read_case("inv_1_clean.txt"), "ngspice-45 done");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_FALSE(points[1].ok);
}

TEST(SpiceLog, ErrorOutsideEveryPointFailsEveryPoint) {
  std::string log = replace(read_case("inv_1_clean.txt"), "probearc begin p1",
                            "Error: no such vector v(x)\nprobearc begin p1");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_FALSE(points[1].ok);
}

TEST(SpiceLog, MeasureWarningBetweenMarkersFails) {
  std::string log = replace(read_case("inv_1_clean.txt"), "probearc end p2",
                            "Warning: measure tf has no crossing\nprobearc end p2");
  auto points = parse_log(log, inverter_points(), deck_path, log_path).points;
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
}

// ECHO CHECK
TEST(SpiceLog, EchoedLoadDiffersFromRequestFails) {
  for (double requested : {25e-15, 15e-15}) {
    auto points = parse_log(read_case("inv_1_clean.txt"), inverter_points(5e-15, requested), deck_path, log_path).points;
    EXPECT_TRUE(points[0].ok) << points[0].error;
    EXPECT_FALSE(points[1].ok) << requested;
    EXPECT_TRUE(mentions(points[1].error, "echoed load"));
  }
}

TEST(SpiceLog, EchoJustInsideToleranceIsAccepted) {
  for (double offset : {0.999e-3, -0.999e-3}) {
    auto points = parse_log(read_case("inv_1_clean.txt"), inverter_points(5e-15, 2e-14 / (1 + offset)),
                            deck_path, log_path).points;
    EXPECT_TRUE(points[1].ok) << offset << ": " << points[1].error;
  }
}

TEST(SpiceLog, EchoJustPastToleranceFails) {
  for (double offset : {1.001e-3, -1.001e-3}) {
    auto points = parse_log(read_case("inv_1_clean.txt"), inverter_points(5e-15, 2e-14 / (1 + offset)),
                            deck_path, log_path).points;
    EXPECT_FALSE(points[1].ok) << offset;
  }
}

TEST(SpiceLog, EchoOfZeroRequestUsesAbsoluteFloor) {
  std::string log = read_case("echo_zero.txt");
  auto accepted = [&](const std::string& name) {
    Point point{"p1", {{name, 0.0}}, 1e-3, {"i"}};
    return parse_log(log, {point}, deck_path, log_path).points[0].ok;
  };
  EXPECT_TRUE(accepted("zero"));
  EXPECT_TRUE(accepted("inside"));
  EXPECT_TRUE(accepted("inside_negative"));
  EXPECT_FALSE(accepted("past"));
  EXPECT_FALSE(accepted("past_negative"));
}

TEST(SpiceLog, FloorDoesNotCoverSmallLoads) {
  for (double requested : {4.5e-15, 5.5e-15}) {
    auto points = parse_log(read_case("inv_1_clean.txt"), inverter_points(requested, 2e-14), deck_path, log_path).points;
    EXPECT_FALSE(points[0].ok) << requested;
  }
}

TEST(SpiceLog, MissingEchoFails) {
  Point point{"p1", {{"vdd", 1.2}}, 1e-3, {"i"}};
  EXPECT_FALSE(parse_log(read_case("echo_zero.txt"), {point}, deck_path, log_path).points[0].ok);
}

// POINT LISTS
TEST(SpiceLog, GarbledPointListThrows) {
  std::string log = read_case("inv_1_clean.txt");
  auto repeated = inverter_points();
  repeated[1].tag = "p1";
  EXPECT_THROW(parse_log(log, repeated, deck_path, log_path), Error);

  auto spaced = inverter_points();
  spaced[0].tag = "p 1";
  EXPECT_THROW(parse_log(log, spaced, deck_path, log_path), Error);

  auto nameless = inverter_points();
  nameless[0].results.push_back("");
  EXPECT_THROW(parse_log(log, nameless, deck_path, log_path), Error);
}

// STOP WHEN
// xnor2_stop_when.txt is a real log of two arc points, each ended by its own
// `stop when`, copied from a characterisation run folder.
namespace {

std::vector<Point> xnor2_points() {
  std::vector<Point> points;
  for (const char* tag : {"p0", "p1"}) {
    Point point{tag, {{"load", 10e-15}, {"vdd", 1.2}}, 1e-3,
                {"delay_a", "slew_a", "delay_b", "slew_b", "level_start", "level_settled"}};
    points.push_back(point);
  }
  return points;
}

}  // namespace

TEST(SpiceLog, PlannedStopIsNotAFailure) {
  auto points = parse_log(read_case("xnor2_stop_when.txt"), xnor2_points(), deck_path, log_path).points;
  ASSERT_EQ(points.size(), 2u);
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_TRUE(points[1].ok) << points[1].error;
  EXPECT_DOUBLE_EQ(points[0].values.at("delay_a"), 1.15174e-10);
}

TEST(SpiceLog, InterruptionWithoutOurStopConditionFails) {
  std::string log = drop_line(read_case("xnor2_stop_when.txt"),
                              "2 : condition met: stop  when time > 1.3434e-09 when v(y) < 0.12");
  auto points = parse_log(log, xnor2_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "interrupted")) << points[1].error;
}

TEST(SpiceLog, InterruptionWithoutPauseRequestFails) {
  std::string log = drop_line(read_case("xnor2_stop_when.txt"), "doAnalyses: pause requested");
  auto points = parse_log(log, xnor2_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
}

// MISREPORTED STOP
// In point e491 the planned stop is reported as a convergence failure.
namespace {

std::vector<Point> mux4_points() {
  std::vector<Point> points;
  for (int k = 480; k <= 495; ++k) points.push_back(Point{"e" + std::to_string(k), {}, 1e-3, {"delay", "span", "output_start"}});
  return points;
}

}  // namespace

TEST(SpiceLog, StopReportedAsNonConvergenceIsTheStop) {
  auto points = parse_log(read_case("mux4_stop_misreported.txt"), mux4_points(), deck_path, log_path).points;
  ASSERT_EQ(points.size(), 16u);
  for (const auto& point : points) EXPECT_TRUE(point.ok) << point.error;
}

TEST(SpiceLog, NonConvergenceWithoutOurStopConditionFails) {
  std::string log = read_case("mux4_stop_misreported.txt");
  auto at = log.find("12: condition met: stop");
  ASSERT_NE(at, std::string::npos);
  log.erase(at, log.find('\n', at) - at);
  auto points = parse_log(log, mux4_points(), deck_path, log_path).points;
  for (const auto& point : points) EXPECT_FALSE(point.ok);
}

// A STOP MET ON THE LAST STEP
// Real logs of one session of two inv_1 arc points at tt, in which the first
// point's stop condition is met on the last step of its transient
// (ArcBench.StopMetOnTheLastStepLeavesTheNextPointWhole). With the point
// template of a56f82e the stop stays pending and stops the second point's
// transient at time zero; with the drain at the end of each point, the
// first point's drain takes it.
namespace {

std::vector<Point> last_step_points() {
  std::vector<Point> points;
  for (const char* tag : {"p0f", "p1f"}) {
    points.push_back(Point{tag, {{"load", 50e-15}, {"vdd", 1.2}, {"slew", 18.6e-12}, {"input_start", 0}}, 1e-3,
                           {"delay", "transition", "level_start", "level_end"}});
  }
  return points;
}

}  // namespace

TEST(SpiceLog, PendingStopFailsTheNextPoint) {
  auto points = parse_log(read_case("inv_1_last_step_pending.txt"), last_step_points(), deck_path, log_path).points;
  ASSERT_EQ(points.size(), 2u);
  EXPECT_FALSE(points[1].ok);
  EXPECT_TRUE(mentions(points[1].error, "tran simulation interrupted")) << points[1].error;
}

TEST(SpiceLog, DrainedStopIsPlanned) {
  auto points = parse_log(read_case("inv_1_last_step_drained.txt"), last_step_points(), deck_path, log_path).points;
  ASSERT_EQ(points.size(), 2u);
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_TRUE(points[1].ok) << points[1].error;
  EXPECT_DOUBLE_EQ(points[1].values.at("delay"), 1.30719e-10);
}

TEST(SpiceLog, DrainInterruptionWithoutItsMarkerFails) {
  std::string log = drop_line(read_case("inv_1_last_step_drained.txt"), "probearc drain p0f");
  auto points = parse_log(log, last_step_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_TRUE(mentions(points[0].error, "interrupted")) << points[0].error;
}

TEST(SpiceLog, ErrorBetweenDrainAndInterruptionFails) {
  std::string log = replace(read_case("inv_1_last_step_drained.txt"), "probearc drain p0f\n",
                            "probearc drain p0f\nError: no such vector y\n");
  auto points = parse_log(log, last_step_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
}

TEST(SpiceLog, DrainMarkerOfAnotherPointFails) {
  std::string log = replace(read_case("inv_1_last_step_drained.txt"), "probearc drain p0f\n", "probearc drain p1f\n");
  auto points = parse_log(log, last_step_points(), deck_path, log_path).points;
  EXPECT_FALSE(points[0].ok);
  EXPECT_TRUE(mentions(points[0].error, "drain marker of point p1f")) << points[0].error;
}
