#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "vmin/vmin.hpp"

namespace probearc::vmin {
namespace {

// RESULTS
// mux4_1 A0 to X at tt, whose 100 us run failed at the upper end while its
// 10 ms run agreed with the DC judge
TransientRun run_of(double hold, double upper_middle, bool high_pass) {
  TransientRun run;
  run.hold = hold;
  run.low_levels = {0.0059, 0.1049, 0.0059};
  run.high_levels = {0.0058, upper_middle, 0.0058};
  run.low_pass = false;
  run.high_pass = high_pass;
  return run;
}

CellResult mux4_at_tt() {
  CellResult result;
  result.cell = "sg13g2_mux4_1";
  result.corner = "tt";
  ArcResult arc;
  arc.related_pin = "A0";
  arc.output = "X";
  arc.timing_type = "combinational";
  arc.first.low = arc.repeat.low = 0.1185;
  arc.first.high = arc.repeat.high = 0.1196;
  arc.agrees = true;
  result.arcs.push_back(arc);

  result.has_transient = true;
  auto& check = result.transient;
  check.arc = "A0 to X";
  check.side = "A1=0 A2=0 A3=0 S0=0 S1=0";
  check.low = 0.1185;
  check.high = 0.1196;
  check.dc_low_pass = false;
  check.dc_high_pass = true;
  check.settling = run_of(kSettlingHold, 0.1075, false);
  check.verdict = run_of(kVerdictHold, 0.1089, true);
  return result;
}

bool mentions(const std::vector<std::string>& found, const std::string& text) {
  for (const auto& miss : found) {
    if (miss.find(text) != std::string::npos) return true;
  }
  return false;
}

// VERDICT
TEST(TransientVerdict, SettlingRunThatDisagreesIsNoMiss) {
  CellResult result = mux4_at_tt();
  ASSERT_NE(result.transient.settling.high_pass, result.transient.dc_high_pass);
  EXPECT_TRUE(result.transient.agrees());
  EXPECT_TRUE(misses(result).empty());
}

TEST(TransientVerdict, VerdictThatFailsAtTheUpperEndIsAMiss) {
  CellResult result = mux4_at_tt();
  result.transient.verdict.high_pass = false;
  EXPECT_FALSE(result.transient.agrees());
  auto found = misses(result);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_TRUE(mentions(found, "10 ms holds does not give the DC verdict")) << found[0];
}

TEST(TransientVerdict, VerdictThatPassesAtTheLowerEndIsAMiss) {
  CellResult result = mux4_at_tt();
  result.transient.verdict.low_pass = true;
  EXPECT_FALSE(result.transient.agrees());
  auto found = misses(result);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_TRUE(mentions(found, "10 ms holds does not give the DC verdict")) << found[0];
}

// The settling run agreeing does not rescue a verdict that disagrees
TEST(TransientVerdict, SettlingRunThatAgreesDoesNotPassAFailedVerdict) {
  CellResult result = mux4_at_tt();
  result.transient.settling.high_pass = true;
  result.transient.verdict.high_pass = false;
  EXPECT_FALSE(misses(result).empty());
}

// MISSING OR GARBLED VERDICT
TEST(TransientVerdict, NoVerdictRunIsAMiss) {
  CellResult result = mux4_at_tt();
  result.transient.verdict = TransientRun();
  EXPECT_FALSE(result.transient.judged());
  EXPECT_FALSE(result.transient.agrees());
  EXPECT_TRUE(mentions(misses(result), "has no complete 10 ms run"));
}

// A 100 us run in the verdict's place must not be taken as the verdict, even
// where it agrees
TEST(TransientVerdict, SettlingRunInTheVerdictPlaceIsAMiss) {
  CellResult result = mux4_at_tt();
  result.transient.verdict = run_of(kSettlingHold, 0.1089, true);
  EXPECT_FALSE(result.transient.agrees());
  EXPECT_TRUE(mentions(misses(result), "has no complete 10 ms run"));
}

TEST(TransientVerdict, VerdictWithMissingLevelsIsAMiss) {
  CellResult result = mux4_at_tt();
  result.transient.verdict.high_levels.pop_back();
  EXPECT_TRUE(mentions(misses(result), "has no complete 10 ms run"));

  result = mux4_at_tt();
  result.transient.verdict.low_levels.push_back(0.0059);
  EXPECT_TRUE(mentions(misses(result), "has no complete 10 ms run"));
}

TEST(TransientVerdict, CellWithoutTransientIsAMiss) {
  CellResult result = mux4_at_tt();
  result.has_transient = false;
  EXPECT_TRUE(mentions(misses(result), "no combinational arc for the transient check"));
}

// JSON RECORD
TEST(TransientRecord, RoundTripKeepsBothRuns) {
  CellResult result = mux4_at_tt();
  CellResult back = cell_result_from_json(to_json(result));
  ASSERT_TRUE(back.has_transient);
  const auto& check = back.transient;
  EXPECT_EQ(check.arc, "A0 to X");
  EXPECT_EQ(check.side, result.transient.side);
  EXPECT_DOUBLE_EQ(check.low, 0.1185);
  EXPECT_DOUBLE_EQ(check.high, 0.1196);
  EXPECT_FALSE(check.dc_low_pass);
  EXPECT_TRUE(check.dc_high_pass);

  EXPECT_DOUBLE_EQ(check.verdict.hold, kVerdictHold);
  EXPECT_EQ(check.verdict.low_levels, result.transient.verdict.low_levels);
  EXPECT_EQ(check.verdict.high_levels, result.transient.verdict.high_levels);
  EXPECT_FALSE(check.verdict.low_pass);
  EXPECT_TRUE(check.verdict.high_pass);

  EXPECT_DOUBLE_EQ(check.settling.hold, kSettlingHold);
  EXPECT_EQ(check.settling.low_levels, result.transient.settling.low_levels);
  EXPECT_EQ(check.settling.high_levels, result.transient.settling.high_levels);
  EXPECT_FALSE(check.settling.low_pass);
  EXPECT_FALSE(check.settling.high_pass);

  EXPECT_TRUE(misses(back).empty());
}

TEST(TransientRecord, RoundTripKeepsAFailedVerdict) {
  CellResult result = mux4_at_tt();
  result.transient.verdict.high_pass = false;
  EXPECT_FALSE(misses(cell_result_from_json(to_json(result))).empty());
}

TEST(TransientRecord, RecordWithoutVerdictIsRefused) {
  auto record = to_json(mux4_at_tt());
  record["transient"].erase("verdict");
  EXPECT_THROW(cell_result_from_json(record), std::exception);
}

TEST(TransientRecord, GarbledVerdictIsRefused) {
  auto record = to_json(mux4_at_tt());
  record["transient"]["verdict"]["high_levels"] = "0.1089";
  EXPECT_THROW(cell_result_from_json(record), std::exception);

  record = to_json(mux4_at_tt());
  record["transient"]["verdict"]["high_pass"] = nullptr;
  EXPECT_THROW(cell_result_from_json(record), std::exception);
}

// A record of the old layout, with the runs in a list, has no verdict by name
TEST(TransientRecord, RecordWithRunListOnlyIsRefused) {
  auto record = to_json(mux4_at_tt());
  auto& transient = record["transient"];
  transient["runs"] = nlohmann::json::array({transient["settling"], transient["verdict"]});
  transient.erase("verdict");
  transient.erase("settling");
  EXPECT_THROW(cell_result_from_json(record), std::exception);
}

TEST(TransientRecord, ShortVerdictLevelsReadBackAsAMiss) {
  auto record = to_json(mux4_at_tt());
  record["transient"]["verdict"]["low_levels"] = {0.0059, 0.1049};
  EXPECT_TRUE(mentions(misses(cell_result_from_json(record)), "has no complete 10 ms run"));
}

// REPORT
TEST(TransientReport, GivesTheVerdictAndTheSettlingFigureInOneRow) {
  std::string text = report("tt", {mux4_at_tt()}, "a test");
  auto row = text.find("| sg13g2_mux4_1 | A0 to X | A1=0");
  ASSERT_NE(row, std::string::npos) << text;
  std::string line = text.substr(row, text.find('\n', row) - row);
  EXPECT_NE(line.find("| 5.8, 108.9, 5.8 | pass / pass | 5.9, 104.9, 5.9 | 5.8, 107.5, 5.8 |"), std::string::npos)
      << line;
  EXPECT_NE(text.find("## Misses\n\nNone."), std::string::npos);
}

}  // namespace
}  // namespace probearc::vmin
