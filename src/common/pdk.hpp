#pragma once

#include <cstdlib>
#include <string>

#include "common/error.hpp"

namespace probearc {

// The folder that holds ihp-sg13g2, from $PDK_ROOT. There is no default, so a
// machine without the variable fails here instead of reading another tree.
inline std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2");
  return root;
}

// The kit's corner file of the low-voltage MOS models
inline std::string kit_mos_library() { return pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"; }

}  // namespace probearc
