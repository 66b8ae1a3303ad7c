#pragma once

#include <string>
#include <vector>

namespace probearc::arcs {

struct Refused {
  std::string cell;
  std::string reason;
};

struct Listing {
  std::vector<std::string> accepted;  // sorted
  std::vector<Refused> refused;       // netlist order
};

// Discovery of every cell of the netlist. A cell that discovery refuses is
// listed with its reason, and every other error, such as a garbled card, is
// thrown.
Listing list_netlist(const std::string& netlist);

// The accepted names, one a line
std::string accepted_text(const Listing& listing);

// Writes the accepted names unless the file holds exactly them already, so
// that its time stays and make runs nothing that depends on it. Returns
// whether it wrote.
bool write_accepted(const Listing& listing, const std::string& path);

}  // namespace probearc::arcs
