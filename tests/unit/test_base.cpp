// ----------------------------------------------------------------------------
// test_base.cpp : corners, thresholds and output paths
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>
#include <iterator>
#include <string>

#include "base/corner.h"
#include "base/thresholds.h"
#include "base/writable.h"
#include "liberty/reader.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

std::string contents(const fs::path& file) {
  std::ifstream in(file);
  return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

void write(const fs::path& file, const std::string& text) {
  std::ofstream out(file);
  out << text;
}

}  // namespace

// ----------------------------------------------------------------------------
// Output paths
// ----------------------------------------------------------------------------
TEST(Writable, NewFileMakesFoldersAndLeavesNoFile) {
  peel::testing::Scratch scratch("peel-writable");
  fs::path file = scratch.path() / "a/b/report.txt";
  EXPECT_NO_THROW(peel::check_writable_file(file));
  EXPECT_TRUE(fs::is_directory(scratch.path() / "a/b"));
  EXPECT_FALSE(fs::exists(file));
}

TEST(Writable, ExistingFileKeepsItsText) {
  peel::testing::Scratch scratch("peel-writable");
  fs::path file = scratch.path() / "report.txt";
  write(file, "kept\n");
  EXPECT_NO_THROW(peel::check_writable_file(file));
  EXPECT_EQ(contents(file), "kept\n");
}

// a regular file in the parent chain stops root as well as any user
TEST(Writable, ParentIsAFileThrowsNamingThePath) {
  peel::testing::Scratch scratch("peel-writable");
  write(scratch.path() / "plain", "x");
  fs::path file = scratch.path() / "plain/report.txt";
  try {
    peel::check_writable_file(file);
    FAIL() << "no error for " << file;
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(file.string()), std::string::npos) << error.what();
  }
}

TEST(Writable, FolderGivenAsFileThrows) {
  peel::testing::Scratch scratch("peel-writable");
  EXPECT_THROW(peel::check_writable_file(scratch.path()), std::runtime_error);
  EXPECT_THROW(peel::check_writable_file(""), std::runtime_error);
}

TEST(Writable, FolderMadeAndLeftEmpty) {
  peel::testing::Scratch scratch("peel-writable");
  fs::path folder = scratch.path() / "lib/ss_n40C_1v60";
  EXPECT_NO_THROW(peel::check_writable_folder(folder));
  EXPECT_TRUE(fs::is_directory(folder));
  EXPECT_TRUE(fs::is_empty(folder));
}

TEST(Writable, FolderUnderAFileOrAFileAsFolderThrows) {
  peel::testing::Scratch scratch("peel-writable");
  write(scratch.path() / "plain", "x");
  EXPECT_THROW(peel::check_writable_folder(scratch.path() / "plain"), std::runtime_error);
  EXPECT_THROW(peel::check_writable_folder(scratch.path() / "plain/lib"), std::runtime_error);
  EXPECT_THROW(peel::check_writable_folder(""), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Kit paths
// ----------------------------------------------------------------------------
TEST(BaseKit, ShippedLibertyOfACornerAndNone) {
  EXPECT_TRUE(fs::exists(peel::kit_liberty("ss_n40C_1v60")));
  EXPECT_THROW(peel::kit_liberty("nokit_025C_1v80"), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Thresholds
// ----------------------------------------------------------------------------
TEST(BaseThresholds, RampPerSlewFromTheSlewSpan) {
  peel::Thresholds thresholds = peel::testing::kit_like_thresholds();
  EXPECT_DOUBLE_EQ(thresholds.ramp_per_slew(), 1.0 / 0.6);
  thresholds.slew_derate = 0.5;
  EXPECT_DOUBLE_EQ(thresholds.ramp_per_slew(), 0.5 / 0.6);
}

TEST(BaseThresholds, UnequalOrEmptySpansThrow) {
  peel::Thresholds thresholds = peel::testing::kit_like_thresholds();
  thresholds.pct.slew_upper_fall = 90.0;
  EXPECT_THROW(thresholds.ramp_per_slew(), std::runtime_error);
  thresholds = peel::testing::kit_like_thresholds();
  thresholds.pct.slew_upper_rise = thresholds.pct.slew_lower_rise;
  thresholds.pct.slew_upper_fall = thresholds.pct.slew_lower_fall;
  EXPECT_THROW(thresholds.ramp_per_slew(), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Kit corners
// ----------------------------------------------------------------------------
// process from the name, voltage and temperature from operating_conditions
TEST(KitCorner, SixteenKitCorners) {
  struct Expected {
    const char* name;
    const char* process;
    double      vdd;
    double      temp;
  };
  const Expected corners[] = {
      {"ff_100C_1v65", "ff", 1.65, 100},  {"ff_100C_1v95", "ff", 1.95, 100},
      {"ff_n40C_1v56", "ff", 1.56, -40},  {"ff_n40C_1v65", "ff", 1.65, -40},
      {"ff_n40C_1v76", "ff", 1.76, -40},  {"ff_n40C_1v95", "ff", 1.95, -40},
      {"ss_100C_1v40", "ss", 1.40, 100},  {"ss_100C_1v60", "ss", 1.60, 100},
      {"ss_n40C_1v28", "ss", 1.28, -40},  {"ss_n40C_1v35", "ss", 1.35, -40},
      {"ss_n40C_1v40", "ss", 1.40, -40},  {"ss_n40C_1v44", "ss", 1.44, -40},
      {"ss_n40C_1v60", "ss", 1.60, -40},  {"ss_n40C_1v76", "ss", 1.76, -40},
      {"tt_025C_1v80", "tt", 1.80, 25},   {"tt_100C_1v80", "tt", 1.80, 100}};
  for (const auto& expected : corners) {
    peel::Corner corner = peel::liberty::kit_corner(expected.name);
    EXPECT_EQ(corner.name, expected.name);
    EXPECT_EQ(corner.process, expected.process) << expected.name;
    EXPECT_NEAR(corner.vdd, expected.vdd, 1e-9) << expected.name;
    EXPECT_NEAR(corner.temp, expected.temp, 1e-9) << expected.name;
  }
}

TEST(KitCorner, UnknownOrNoiseNamesThrow) {
  EXPECT_THROW(peel::liberty::kit_corner("nokit_025C_1v80"), std::runtime_error);
  EXPECT_THROW(peel::liberty::kit_corner("ss_n40C_1v60_ccsnoise"), std::runtime_error);
  EXPECT_THROW(peel::liberty::kit_corner("tt_025C_1v60"), std::runtime_error);
  EXPECT_THROW(peel::liberty::kit_corner("sf_025C_1v80"), std::runtime_error);
}
