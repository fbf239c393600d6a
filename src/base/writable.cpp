// ----------------------------------------------------------------------------
// writable.cpp : output paths checked before any run
// ----------------------------------------------------------------------------
#include "base/writable.h"

#include <unistd.h>

#include <fstream>
#include <stdexcept>
#include <system_error>

#include <fmt/format.h>

namespace peel {

namespace fs = std::filesystem;

namespace {

[[noreturn]] void refuse(const fs::path& path, const std::string& reason) {
  throw std::runtime_error(fmt::format("output {} cannot be written: {}", path.string(), reason));
}

void make_folder(const fs::path& folder, const fs::path& output) {
  if (folder.empty()) return;
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) refuse(output, error.message());
  if (!fs::is_directory(folder)) refuse(output, folder.string() + " is not a folder");
}

// opens for append, so an existing file keeps its contents
void probe(const fs::path& file, const fs::path& output) {
  const bool existed = fs::exists(file);
  {
    std::ofstream out(file, std::ios::app);
    if (!out) refuse(output, "it cannot be opened for writing");
  }
  std::error_code ignored;
  if (!existed) fs::remove(file, ignored);
}

}  // namespace

void check_writable_file(const fs::path& file) {
  if (file.empty()) refuse(file, "the path is empty");
  if (fs::is_directory(file)) refuse(file, "it is a folder");
  make_folder(file.parent_path(), file);
  probe(file, file);
}

void check_writable_folder(const fs::path& folder) {
  if (folder.empty()) refuse(folder, "the path is empty");
  make_folder(folder, folder);
  probe(folder / fmt::format(".peel-write-check-{}", getpid()), folder);
}

}  // namespace peel
