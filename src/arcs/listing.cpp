#include "arcs/listing.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "arcs/discovery.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace probearc::arcs {

namespace fs = std::filesystem;

Listing list_netlist(const std::string& netlist) {
  Listing listing;
  for (const auto& name : netlist::list_cells(netlist)) {
    try {
      discover(netlist::read_cell(netlist, name));
      listing.accepted.push_back(name);
    } catch (const Refusal& refusal) {
      listing.refused.push_back({name, refusal.reason()});
    }
  }
  std::sort(listing.accepted.begin(), listing.accepted.end());
  return listing;
}

std::string accepted_text(const Listing& listing) {
  std::string text;
  for (const auto& name : listing.accepted) text += name + "\n";
  return text;
}

bool write_accepted(const Listing& listing, const std::string& path) {
  const std::string text = accepted_text(listing);
  if (fs::exists(path)) {
    std::ifstream old(path, std::ios::binary);
    std::ostringstream held;
    held << old.rdbuf();
    if (old && held.str() == text) return false;
  }

  // Written beside the file and renamed over it, so make never reads half a list
  const fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  const fs::path temporary = target.string() + ".new";
  {
    std::ofstream out(temporary, std::ios::binary);
    if (!out) throw Error(temporary.string(), "cannot write");
    out << text;
    if (!out.flush()) throw Error(temporary.string(), "write failed");
  }
  fs::rename(temporary, target);
  return true;
}

}  // namespace probearc::arcs
