// ----------------------------------------------------------------------------
// writable.h : output paths checked before any run
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

namespace peel {

// Each makes the missing parent folders and throws naming the path when it
// cannot be written. An existing file is left as it is, and a file made for
// the check is removed again.
void check_writable_file(const std::filesystem::path& file);
void check_writable_folder(const std::filesystem::path& folder);

}  // namespace peel
