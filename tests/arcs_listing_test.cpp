#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "arcs/listing.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace probearc::arcs {
namespace {

namespace fs = std::filesystem;

std::string case_path(const std::string& name) {
  return std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/arcs/" + name;
}

std::string read_text(const fs::path& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

bool accepted(const Listing& listing, const std::string& cell) {
  return std::find(listing.accepted.begin(), listing.accepted.end(), cell) != listing.accepted.end();
}

std::string reason_of(const Listing& listing, const std::string& cell) {
  for (const auto& refused : listing.refused) {
    if (refused.cell == cell) return refused.reason;
  }
  return "";
}

class TemporaryFolder {
 public:
  TemporaryFolder() : path_(fs::temp_directory_path() / ("probearc_listing_" + std::to_string(::getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~TemporaryFolder() { fs::remove_all(path_); }
  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

// THE KIT
TEST(ArcsListing, KitRefusesSequentialFillAndDiodeCells) {
  const Listing listing = list_netlist(netlist::default_netlist_path());
  EXPECT_EQ(listing.accepted.size(), 58u);
  EXPECT_EQ(listing.refused.size(), 26u);
  EXPECT_TRUE(std::is_sorted(listing.accepted.begin(), listing.accepted.end()));
  EXPECT_EQ(std::adjacent_find(listing.accepted.begin(), listing.accepted.end()), listing.accepted.end());

  for (const char* cell : {"sg13g2_inv_1", "sg13g2_ebufn_2", "sg13g2_mux4_1"}) EXPECT_TRUE(accepted(listing, cell)) << cell;
  for (const char* cell : {"sg13g2_dfrbp_1", "sg13g2_fill_1", "sg13g2_decap_8", "sg13g2_antennanp"})
    EXPECT_FALSE(accepted(listing, cell)) << cell;
  EXPECT_NE(reason_of(listing, "sg13g2_dfrbp_1").find("is sequential"), std::string::npos);
  EXPECT_EQ(reason_of(listing, "sg13g2_fill_1"), "cell sg13g2_fill_1 has no output, so there is no logic to characterise");
  EXPECT_NE(reason_of(listing, "sg13g2_antennanp").find("dantenna"), std::string::npos);
}

TEST(ArcsListing, SecondRunLeavesTheFileAndItsTime) {
  TemporaryFolder folder;
  const fs::path file = folder.path() / "kit" / "discovered.txt";
  const Listing first = list_netlist(netlist::default_netlist_path());
  ASSERT_TRUE(write_accepted(first, file.string()));
  const std::string text = read_text(file);
  EXPECT_EQ(text, accepted_text(first));
  EXPECT_EQ(text.substr(0, 14), "sg13g2_a21o_1\n");

  // An hour back, so that a rewrite could not keep the time by chance
  const auto earlier = fs::last_write_time(file) - std::chrono::hours(1);
  fs::last_write_time(file, earlier);
  EXPECT_FALSE(write_accepted(list_netlist(netlist::default_netlist_path()), file.string()));
  EXPECT_EQ(read_text(file), text);
  EXPECT_EQ(fs::last_write_time(file), earlier);

  Listing shorter = first;
  shorter.accepted.pop_back();
  EXPECT_TRUE(write_accepted(shorter, file.string()));
  EXPECT_EQ(read_text(file), accepted_text(shorter));
  EXPECT_NE(fs::last_write_time(file), earlier);
}

// HAND-MADE NETLISTS
TEST(ArcsListing, HandmadeCellsAreSortedAndRefusedWithTheirReasons) {
  const Listing listing = list_netlist(case_path("listing.spice"));
  EXPECT_EQ(listing.accepted, (std::vector<std::string>{"anand2", "zinv"}));
  ASSERT_EQ(listing.refused.size(), 3u);
  EXPECT_EQ(listing.refused[0].cell, "fill");
  EXPECT_EQ(listing.refused[1].cell, "srlatch");
  EXPECT_EQ(listing.refused[2].cell, "decap");
  EXPECT_EQ(listing.refused[2].reason, "cell decap has no output, so there is no logic to characterise");
}

TEST(ArcsListing, GarbledNetlistFailsAndWritesNothing) {
  try {
    list_netlist(case_path("listing_garbled.spice"));
    FAIL() << "a garbled card was listed";
  } catch (const Refusal& refusal) {
    FAIL() << "a garbled card was taken as a refusal: " << refusal.what();
  } catch (const Error& error) {
    EXPECT_EQ(error.line(), 25) << error.what();
    EXPECT_NE(std::string(error.what()).find("XP1 has 3 nodes"), std::string::npos) << error.what();
  }
  EXPECT_THROW(list_netlist(case_path("no_such_netlist.spice")), Error);
}

}  // namespace
}  // namespace probearc::arcs
