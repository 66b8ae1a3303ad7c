#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "checks/paths.hpp"
#include "common/error.hpp"

using probearc::Error;
using probearc::checks::compare_paths;
using probearc::checks::PathResult;
using probearc::checks::timed_paths;

namespace fs = std::filesystem;

namespace {

std::string read_fixture(const std::string& name) {
  std::ifstream in(std::string(PROBEARC_SOURCE_DIR) + "/tests/fixtures/paths/" + name);
  if (!in) throw std::runtime_error("missing fixture " + name);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the log");
  return text.replace(at, from.size(), to);
}

// SMALL LOGS
// Every path at 1 ns in ngspice, and OpenSTA at 1 ns but for the given paths.
std::string sta_log(const std::map<std::string, std::string>& changed = {}) {
  std::string text = "probearc command = sta -no_init -exit timed_path.tcl\n";
  for (const auto& name : probearc::checks::timed_path_names()) {
    auto found = changed.find(name);
    text += "probearc path " + name + " = " + (found == changed.end() ? "1.000000" : found->second) + "\n";
  }
  return text;
}

std::string spice_log() {
  std::string text;
  for (const auto& name : probearc::checks::timed_path_names()) text += "probearc path " + name + " = 1E-09\n";
  return text + "probearc command = ngspice -b -o chain.log chain.sp\n";
}

const PathResult& result_of(const std::vector<PathResult>& results, const std::string& name) {
  for (const auto& result : results) {
    if (result.name == name) return result;
  }
  throw std::runtime_error("no result for " + name);
}

void expect_error(const std::string& sta, const std::string& spice, const std::string& needle) {
  try {
    compare_paths(sta, spice, 0.10);
    FAIL() << "no error, expected one holding '" << needle << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(needle), std::string::npos) << error.what();
  }
}

class TimedPathFiles : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string pattern = (fs::temp_directory_path() / "probearc_paths_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    folder_ = pattern;
  }
  void TearDown() override { fs::remove_all(folder_); }

  std::string write(const std::string& name, const std::string& text) {
    std::ofstream(folder_ / name) << text;
    return (folder_ / name).string();
  }
  std::string read(const std::string& name) {
    std::ifstream in(folder_ / name);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
  }
  std::string path(const std::string& name) { return (folder_ / name).string(); }

  fs::path folder_;
};

}  // namespace

// REAL LOGS
TEST(TimedPaths, CleanLogsPass) {
  auto results = compare_paths(read_fixture("sta_clean.txt"), read_fixture("spice_clean.txt"), 0.10);
  ASSERT_EQ(results.size(), 4u);
  EXPECT_EQ(results[0].name, "rise");
  EXPECT_DOUBLE_EQ(results[0].sta_ns, 0.502094);
  EXPECT_NEAR(results[0].spice_ns, 0.498835, 1e-9);
  EXPECT_NEAR(results[0].error, (0.502094 - 0.498835) / 0.498835, 1e-12);
  for (const auto& result : results) EXPECT_TRUE(result.pass) << result.name;
}

TEST(TimedPaths, OpenStaWarningFails) {
  expect_error(read_fixture("sta_warning.txt"), read_fixture("spice_clean.txt"), "Warning 1142");
}

TEST(TimedPaths, NgspiceFailedMeasureFails) {
  expect_error(read_fixture("sta_clean.txt"), read_fixture("spice_blocked.txt"), "out of interval");
}

// BOUND
TEST(TimedPaths, OpenStaSlowerJustInside) {
  auto results = compare_paths(sta_log({{"fall", "1.0999"}}), spice_log(), 0.10);
  EXPECT_TRUE(result_of(results, "fall").pass);
  EXPECT_NEAR(result_of(results, "fall").error, 0.0999, 1e-9);
}

TEST(TimedPaths, OpenStaSlowerJustPast) {
  auto results = compare_paths(sta_log({{"fall", "1.1001"}}), spice_log(), 0.10);
  EXPECT_FALSE(result_of(results, "fall").pass);
  EXPECT_NEAR(result_of(results, "fall").error, 0.1001, 1e-9);
  EXPECT_TRUE(result_of(results, "rise").pass);
}

TEST(TimedPaths, OpenStaFasterJustInside) {
  auto results = compare_paths(sta_log({{"long_rise", "0.9001"}}), spice_log(), 0.10);
  EXPECT_TRUE(result_of(results, "long_rise").pass);
  EXPECT_NEAR(result_of(results, "long_rise").error, -0.0999, 1e-9);
}

TEST(TimedPaths, OpenStaFasterJustPast) {
  auto results = compare_paths(sta_log({{"long_rise", "0.8999"}}), spice_log(), 0.10);
  EXPECT_FALSE(result_of(results, "long_rise").pass);
  EXPECT_NEAR(result_of(results, "long_rise").error, -0.1001, 1e-9);
}

TEST(TimedPaths, BoundIsAParameter) {
  auto results = compare_paths(sta_log({{"rise", "1.04"}}), spice_log(), 0.03);
  EXPECT_FALSE(result_of(results, "rise").pass);
  EXPECT_THROW(compare_paths(sta_log(), spice_log(), 0.0), Error);
  EXPECT_THROW(compare_paths(sta_log(), spice_log(), std::numeric_limits<double>::quiet_NaN()), Error);
}

// GARBLED AND MISSING LINES
TEST(TimedPaths, MissingPathLineFails) {
  expect_error(replace(sta_log(), "probearc path long_fall = 1.000000\n", ""), spice_log(), "no result for path long_fall");
  expect_error(sta_log(), replace(spice_log(), "probearc path rise = 1E-09\n", ""), "no result for path rise");
}

TEST(TimedPaths, GarbledNumberFails) {
  expect_error(sta_log({{"rise", "0.5o7"}}), spice_log(), "has no number");
  expect_error(sta_log({{"rise", "nan"}}), spice_log(), "has no number");
  expect_error(sta_log(), replace(spice_log(), "rise = 1E-09", "rise ="), "garbled result line");
}

TEST(TimedPaths, RepeatedOrUnknownPathFails) {
  expect_error(sta_log() + "probearc path fall = 1.000000\n", spice_log(), "repeated");
  expect_error(sta_log(), spice_log() + "probearc path sideways = 1E-09\n", "unknown path");
  expect_error(sta_log({{"fall", "0"}}), spice_log(), "not positive");
}

TEST(TimedPaths, ErrorLinesFail) {
  expect_error("Error: timed_path.tcl, 61 path rise: 0 paths\n" + sta_log(), spice_log(), "OpenSTA reported");
  expect_error(sta_log(), "Error: measure  path_rise  trig(TARG) : out of interval\n" + spice_log(), "ngspice reported");
  expect_error(sta_log(), spice_log() + "Warning: singular matrix\n", "ngspice reported");
}

// FILES AND REPORT
TEST_F(TimedPathFiles, ReportHoldsEveryPathAndCommand) {
  auto sta = write("sta.log", read_fixture("sta_clean.txt"));
  auto spice = write("chain.log", read_fixture("spice_clean.txt"));
  EXPECT_EQ(timed_paths(sta, spice, path("reports/timed_paths_tt.md"), 0.10), 0);

  std::string report = read("reports/timed_paths_tt.md");
  EXPECT_NE(report.find("| rise | 0.5021 | 0.4988 | +0.65% | pass |"), std::string::npos) << report;
  EXPECT_NE(report.find("| long_fall |"), std::string::npos);
  EXPECT_NE(report.find("sta -no_init -exit"), std::string::npos);
  EXPECT_NE(report.find("ngspice -b -o chain.log chain.sp"), std::string::npos);
}

TEST_F(TimedPathFiles, MissOnFirstOrLastPathFails) {
  auto spice = write("chain.log", spice_log());
  auto first = write("first.log", sta_log({{"rise", "1.2"}}));
  auto last = write("last.log", sta_log({{"long_fall", "0.8"}}));

  EXPECT_EQ(timed_paths(first, spice, path("first.md"), 0.10), 1);
  EXPECT_NE(read("first.md").find("| rise | 1.2000 | 1.0000 | +20.00% | miss |"), std::string::npos);
  EXPECT_EQ(timed_paths(last, spice, path("last.md"), 0.10), 1);
  EXPECT_NE(read("last.md").find("| long_fall | 0.8000 | 1.0000 | -20.00% | miss |"), std::string::npos);
}

TEST_F(TimedPathFiles, MissingFileFails) {
  auto spice = write("chain.log", spice_log());
  EXPECT_THROW(timed_paths(path("none.log"), spice, path("report.md"), 0.10), Error);
  EXPECT_NE(read("report.md").find("could not run"), std::string::npos);
  EXPECT_THROW(timed_paths(write("sta.log", sta_log()), path("none.log"), path("report.md"), 0.10), Error);
}

TEST_F(TimedPathFiles, MissingCommandLineFails) {
  auto sta = write("sta.log", replace(sta_log(), "probearc command = sta -no_init -exit timed_path.tcl\n", ""));
  EXPECT_THROW(timed_paths(sta, write("chain.log", spice_log()), path("report.md"), 0.10), Error);
}
