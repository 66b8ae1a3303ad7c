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
using probearc::checks::compare_wires;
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
// Every path at 1 ns in ngspice, and OpenSTA at 1 ns but for the given paths,
// both with 2 fF of wire.
std::string sta_log(const std::map<std::string, std::string>& changed = {}) {
  std::string text = "probearc command = sta -no_init -exit timed_path.tcl\nprobearc wire off = 0\n";
  for (const auto& name : probearc::checks::timed_path_names()) {
    auto found = changed.find(name);
    text += "probearc path " + name + " = " + (found == changed.end() ? "1.000000" : found->second) + "\n";
    if (name == "long_fall") text += "probearc wire on = 0.002\n";
  }
  return text;
}

std::string spice_log() {
  std::string text;
  for (const auto& name : probearc::checks::timed_path_names()) {
    text += "probearc path " + name + " = 1E-09\n";
    if (name == "rise") text += "probearc wire off = 0\n";
    if (name == "wire_rise") text += "probearc wire on = 2E-15\n";
  }
  return text + "probearc command = ngspice -b -o chain.log chain.sp\n";
}

// The fixtures were logged before the chain had wires, so the wired half of
// each is added here, 5% slower in both tools.
std::string sta_fixture(const std::string& name) {
  std::string text = read_fixture(name) + "probearc wire off = 0\nprobearc wire on = 0.002\n";
  for (const std::string path : {"rise", "fall", "long_rise", "long_fall"}) text += "probearc path wire_" + path + " = 1.050000\n";
  return text;
}

std::string spice_fixture(const std::string& name) {
  std::string text = read_fixture(name) + "probearc wire off = 0\nprobearc wire on = 2E-15\n";
  for (const std::string path : {"rise", "fall", "long_rise", "long_fall"}) text += "probearc path wire_" + path + " = 1E-09\n";
  return text;
}

void expect_wire_error(const std::string& sta, const std::string& spice, const std::string& needle) {
  try {
    compare_wires(sta, spice);
    FAIL() << "no error, expected one holding '" << needle << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(needle), std::string::npos) << error.what();
  }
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
  auto results = compare_paths(sta_fixture("sta_clean.txt"), spice_fixture("spice_clean.txt"), 0.10);
  ASSERT_EQ(results.size(), 8u);
  EXPECT_EQ(results[0].name, "rise");
  EXPECT_DOUBLE_EQ(results[0].sta_ns, 0.502094);
  EXPECT_NEAR(results[0].spice_ns, 0.498835, 1e-9);
  EXPECT_NEAR(results[0].error, (0.502094 - 0.498835) / 0.498835, 1e-12);
  for (const auto& result : results) EXPECT_TRUE(result.pass) << result.name;
  EXPECT_EQ(results[4].name, "wire_rise");
  EXPECT_NEAR(results[4].error, 0.05, 1e-12);
}

// A run that times no wires fails.
TEST(TimedPaths, LogsWithoutWiresFail) {
  expect_error(read_fixture("sta_clean.txt"), spice_fixture("spice_clean.txt"), "no result for path wire_rise");
  expect_error(sta_fixture("sta_clean.txt"), read_fixture("spice_clean.txt"), "no result for path wire_rise");
  expect_wire_error(read_fixture("sta_clean.txt"), spice_fixture("spice_clean.txt"), "no 'probearc wire off = ...' line");
}

TEST(TimedPaths, OpenStaWarningFails) {
  expect_error(read_fixture("sta_warning.txt"), spice_fixture("spice_clean.txt"), "Warning 1142");
}

TEST(TimedPaths, NgspiceFailedMeasureFails) {
  expect_error(sta_fixture("sta_clean.txt"), read_fixture("spice_blocked.txt"), "out of interval");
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

// WIRES
TEST(TimedPathWires, BothToolsAgree) {
  EXPECT_DOUBLE_EQ(compare_wires(sta_log(), spice_log()), 2e-15);
}

// ngspice echoes six digits, so the two may differ by 1e-5 of the value.
TEST(TimedPathWires, DifferenceJustInsideAndPast) {
  EXPECT_NO_THROW(compare_wires(replace(sta_log(), "on = 0.002", "on = 0.00200001"), spice_log()));
  EXPECT_NO_THROW(compare_wires(sta_log(), replace(spice_log(), "on = 2E-15", "on = 2.00001E-15")));
  expect_wire_error(replace(sta_log(), "on = 0.002", "on = 0.0020001"), spice_log(), "the wire differs");
  expect_wire_error(sta_log(), replace(spice_log(), "on = 2E-15", "on = 2.0001E-15"), "the wire differs");
}

TEST(TimedPathWires, WireWhereThereShouldBeNoneFails) {
  expect_wire_error(replace(sta_log(), "off = 0", "off = 0.002"), spice_log(), "OpenSTA had");
  expect_wire_error(sta_log(), replace(spice_log(), "off = 0", "off = 2E-15"), "ngspice had");
}

TEST(TimedPathWires, NoWireWhereThereShouldBeOneFails) {
  expect_wire_error(replace(sta_log(), "on = 0.002", "on = 0"), spice_log(), "OpenSTA had no wire capacitance");
  expect_wire_error(sta_log(), replace(spice_log(), "on = 2E-15", "on = 0"), "ngspice had no wire capacitance");
}

TEST(TimedPathWires, GarbledMissingOrRepeatedLineFails) {
  expect_wire_error(replace(sta_log(), "probearc wire on = 0.002\n", ""), spice_log(), "no 'probearc wire on = ...' line");
  expect_wire_error(sta_log(), replace(spice_log(), "probearc wire off = 0\n", ""), "no 'probearc wire off = ...' line");
  expect_wire_error(replace(sta_log(), "on = 0.002", "on = 2fF"), spice_log(), "not a capacitance");
  expect_wire_error(replace(sta_log(), "on = 0.002", "on = -0.002"), spice_log(), "not a capacitance");
  expect_wire_error(replace(sta_log(), "wire on = 0.002", "wire maybe = 0.002"), spice_log(), "garbled wire line");
  expect_wire_error(sta_log(), replace(spice_log(), "wire on = 2E-15", "wire on 2E-15"), "garbled wire line");
  expect_wire_error(sta_log() + "probearc wire on = 0.002\n", spice_log(), "wire on repeated");
  // The path reader skips the wire lines and must not take them for garbled paths.
  EXPECT_EQ(compare_paths(sta_log(), spice_log(), 0.10).size(), 8u);
}

// FILES AND REPORT
TEST_F(TimedPathFiles, ReportHoldsEveryPathAndCommand) {
  auto sta = write("sta.log", sta_fixture("sta_clean.txt"));
  auto spice = write("chain.log", spice_fixture("spice_clean.txt"));
  EXPECT_EQ(timed_paths(sta, spice, path("reports/timed_paths_tt.md"), 0.10), 0);

  std::string report = read("reports/timed_paths_tt.md");
  EXPECT_NE(report.find("## Without wires\n\n| path |"), std::string::npos) << report;
  EXPECT_NE(report.find("| rise | 0.5021 | 0.4988 | +0.65% | pass |"), std::string::npos) << report;
  EXPECT_NE(report.find("| long_fall |"), std::string::npos);
  EXPECT_NE(report.find("with 2 fF on every stage output net"), std::string::npos);
  EXPECT_NE(report.find("## With 2 fF wires\n\n| path |"), std::string::npos);
  EXPECT_NE(report.find("| wire_long_fall | 1.0500 | 1.0000 | +5.00% | pass |"), std::string::npos);
  EXPECT_LT(report.find("| long_fall |"), report.find("## With 2 fF wires"));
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

TEST_F(TimedPathFiles, MissOnWiredPathFails) {
  auto spice = write("chain.log", spice_log());
  auto wired = write("wired.log", sta_log({{"wire_long_fall", "1.2"}}));
  EXPECT_EQ(timed_paths(wired, spice, path("wired.md"), 0.10), 1);
  EXPECT_NE(read("wired.md").find("| wire_long_fall | 1.2000 | 1.0000 | +20.00% | miss |"), std::string::npos);
  EXPECT_NE(read("wired.md").find("1 of 8 paths miss the bound"), std::string::npos);
}

TEST_F(TimedPathFiles, DisagreeingWiresFail) {
  auto spice = write("chain.log", spice_log());
  auto sta = write("sta.log", replace(sta_log(), "on = 0.002", "on = 0.003"));
  EXPECT_THROW(timed_paths(sta, spice, path("report.md"), 0.10), Error);
  EXPECT_NE(read("report.md").find("could not run"), std::string::npos);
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
