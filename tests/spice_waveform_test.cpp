#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "common/error.hpp"
#include "spice/waveform.hpp"

using probearc::Error;
using probearc::spice::driver_waveform_from;
using probearc::spice::DriverWaveform;
using probearc::spice::pwl_expression;
using probearc::spice::pwl_numbers;
using probearc::spice::read_driver_waveform;
using probearc::spice::straight_ramp;

namespace {

std::string written(const std::string& name, const std::string& text) {
  const auto path = std::filesystem::temp_directory_path() / ("probearc_waveform_" + name);
  std::ofstream(path) << text;
  return path.string();
}

// A bent edge: fast to 50%, slower after. Its 20% lies at 0.4 and its 80% at
// 1.6 + 1.4 x 2 / 3 of the file's units, 2.1333 apart, so it is scaled by
// 0.6 / 2.1333 = 0.28125.
DriverWaveform bent() { return driver_waveform_from({0, 1, 1.6, 3, 4}, {0, 0.5, 0.6, 0.9, 1}, 0.2, 0.8, "bent"); }

}  // namespace

// SCALING
TEST(DriverWaveform, StraightRampKeepsTheRampUnit) {
  const auto ramp = driver_waveform_from({5, 7}, {0, 1}, 0.2, 0.8, "ramp");
  EXPECT_DOUBLE_EQ(ramp.time[0], 0);
  EXPECT_DOUBLE_EQ(ramp.time[1], 1);
  EXPECT_DOUBLE_EQ(ramp.time_at(0.8) - ramp.time_at(0.2), 0.6);
  EXPECT_DOUBLE_EQ(straight_ramp().duration(), 1);
}

TEST(DriverWaveform, BentEdgeSpendsTheThresholdSpanBetweenItsThresholds) {
  const DriverWaveform wave = bent();
  EXPECT_NEAR(wave.time_at(0.8) - wave.time_at(0.2), 0.6, 1e-12);
  EXPECT_NEAR(wave.time_at(0.5), 0.28125, 1e-12);
  EXPECT_NEAR(wave.duration(), 4 * 0.28125, 1e-12);
  // Off the points, in the last interval
  EXPECT_NEAR(wave.time_at(0.95), 3.5 * 0.28125, 1e-12);
  EXPECT_THROW(wave.time_at(1.2), Error);
}

// FILES
TEST(DriverWaveform, ReadsRowsAndComments) {
  const auto path = written("good.txt", "# a bent edge\n0 0\n1 0.5   # mid-rail\n\n1.6 0.6\n3 0.9\n4 1\n");
  const DriverWaveform wave = read_driver_waveform(path, 0.2, 0.8);
  ASSERT_EQ(wave.time.size(), 5u);
  EXPECT_NEAR(wave.time_at(0.5), 0.28125, 1e-12);
  EXPECT_EQ(wave.source, path);
}

TEST(DriverWaveform, MissingOrGarbledFileFails) {
  EXPECT_THROW(read_driver_waveform("/nonexistent/driver_waveform.txt", 0.2, 0.8), Error);
  EXPECT_THROW(read_driver_waveform(written("word.txt", "0 0\nhalf 0.5\n1 1\n"), 0.2, 0.8), Error);
  EXPECT_THROW(read_driver_waveform(written("three.txt", "0 0\n0.5 0.5 7\n1 1\n"), 0.2, 0.8), Error);
  EXPECT_THROW(read_driver_waveform(written("one.txt", "0 0\n0.5\n1 1\n"), 0.2, 0.8), Error);
  EXPECT_THROW(read_driver_waveform(written("empty.txt", "# nothing\n"), 0.2, 0.8), Error);
}

TEST(DriverWaveform, RefusesAnEdgeThatIsNotOneRisingSweep) {
  EXPECT_THROW(driver_waveform_from({0, 1}, {0.01, 1}, 0.2, 0.8, "late start"), Error);
  EXPECT_THROW(driver_waveform_from({0, 1}, {0, 0.99}, 0.2, 0.8, "short end"), Error);
  EXPECT_THROW(driver_waveform_from({0, 2, 1}, {0, 0.5, 1}, 0.2, 0.8, "time falls"), Error);
  EXPECT_THROW(driver_waveform_from({0, 1, 2}, {0, 0.6, 0.5}, 0.2, 0.8, "share falls"), Error);
  EXPECT_THROW(driver_waveform_from({0, 1, 2}, {0, 0.5, 0.5}, 0.2, 0.8, "flat share"), Error);
  EXPECT_THROW(driver_waveform_from({0, 1}, {0, 1}, 0.8, 0.2, "thresholds swapped"), Error);
  EXPECT_THROW(driver_waveform_from({0}, {0}, 0.2, 0.8, "one point"), Error);
}

// DECK TEXT
TEST(DriverWaveform, PwlNumbersPlaceEachPointOnTheRamp) {
  const DriverWaveform wave = driver_waveform_from({0, 1, 2}, {0, 0.5, 1}, 0.2, 0.8, "two segments");
  // A falling edge from 1.2 V, starting at 10 ps, 100 ps per ramp
  EXPECT_EQ(pwl_numbers(wave, 10e-12, 100e-12, 1.2, 0), "1e-11 1.2 6e-11 0.6 1.1e-10 0");
}

TEST(DriverWaveform, PwlExpressionKeepsTheDeckParameters) {
  EXPECT_EQ(pwl_expression(straight_ramp(), "t0", "ramp", "v_from", "v_to"),
            "{t0+ramp*0} {v_from+(v_to-v_from)*0} {t0+ramp*1} {v_from+(v_to-v_from)*1}");
}
