// ----------------------------------------------------------------------------
// limits.h : locked sign-off limits file
// ----------------------------------------------------------------------------
#pragma once
#include <string>

namespace peel {

// `key = number` under [limits]; a missing file, key or number throws
double read_limit(const std::string& path, const std::string& key);

}  // namespace peel
