#include "checks/map.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/liberty.hpp"

namespace fs = std::filesystem;

namespace probearc::checks {

namespace {

const std::string kProofLabel = "probearc proof of ";
const std::string kProved = "SAT proof finished - no model found: SUCCESS!";
const std::string kDisproved = "SAT proof finished - model found: FAIL!";

bool contains(const std::string& text, const std::string& needle) {
  return text.find(needle) != std::string::npos;
}

bool ends_with(const std::string& text, const std::string& tail) {
  return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

std::string trimmed(const std::string& text) {
  const auto first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

void require_file(const std::string& path, const std::string& what) {
  if (path.empty()) throw Error("no " + what + " was given");
  if (!fs::is_regular_file(path)) throw Error(what + " " + path + " does not exist");
}

std::string log_tail(const std::string& path) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  std::string text;
  for (std::size_t k = lines.size() > 12 ? lines.size() - 12 : 0; k < lines.size(); ++k) text += "\n    " + lines[k];
  return text;
}

// YOSYS RUN
struct YosysRun {
  int code = 0;
  std::string log, text;
  double seconds = 0;
};

YosysRun run_yosys(const MapSetup& setup, const std::string& script,
                   const std::vector<std::pair<std::string, std::string>>& environment, const std::string& log) {
  std::string command;
  for (const auto& [name, value] : environment) command += name + "=" + shell_quoted(value) + " ";
  command += "timeout " + std::to_string(setup.timeout) + " " + shell_quoted(setup.yosys) + " -c " +
             shell_quoted(fs::absolute(script).string()) + " > " + shell_quoted(log) + " 2>&1";
  const auto start = std::chrono::steady_clock::now();
  const int status = std::system(command.c_str());
  const std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
  if (status == -1) throw Error("Yosys could not be started: " + command);
  if (!WIFEXITED(status)) throw Error("Yosys was stopped by a signal, log " + log + log_tail(log));
  YosysRun run;
  run.code = WEXITSTATUS(status);
  run.log = log;
  run.seconds = elapsed.count();
  if (run.code == 124) throw Error("Yosys timed out after " + std::to_string(setup.timeout) + " s, log " + log);
  if (run.code == 127) throw Error("Yosys (" + setup.yosys + ") was not found: " + command);
  run.text = read_text(log);
  return run;
}

std::string version_of(const std::string& text) {
  for (const auto& line : split_lines(text)) {
    const std::string bare = trimmed(line);
    if (bare.rfind("Yosys ", 0) == 0) return bare;
  }
  return "";
}

std::string joined(const std::vector<std::string>& words, const std::string& separator) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : separator) + word;
  return text;
}

}  // namespace

// YOSYS LOGS
const std::vector<std::string>& known_yosys_warnings() {
  static const std::vector<std::string> messages = {
      "Warning: Yosys has only limited support for tri-state logic at the moment.",
      "Warnings: genlib library reader cannot detect the buffer gate.",
      "Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
  };
  return messages;
}

std::vector<std::string> yosys_problems(const std::string& text, const std::string& source) {
  static const std::regex summary(R"(Warnings: \d+ unique messages?, \d+ total)");
  std::vector<std::string> problems;
  const auto lines = split_lines(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    const std::string where = source + ":" + std::to_string(index + 1) + ": ";
    if (contains(line, "ERROR") || contains(line, "Error")) {
      problems.push_back(where + line);
      continue;
    }
    if (!contains(line, "Warning")) continue;
    if (std::regex_match(line, summary)) continue;
    const bool known = std::any_of(known_yosys_warnings().begin(), known_yosys_warnings().end(),
                                   [&](const std::string& message) {
                                     return line == message || ends_with(line, ": " + message);
                                   });
    if (!known) problems.push_back(where + line);
  }
  return problems;
}

bool proof_passed(const std::string& text, const std::string& source) {
  int label = 0, verdict = 0;
  bool passed = false;
  const auto lines = split_lines(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const std::string line = trimmed(lines[index]);
    if (line.rfind(kProofLabel, 0) == 0) {
      if (label) throw Error(source, number, "a second proof label; the first is on line " + std::to_string(label));
      label = number;
    } else if (line == kProved || line == kDisproved) {
      if (!label) throw Error(source, number, "a proof verdict before the line '" + kProofLabel + "TOP'");
      if (verdict) throw Error(source, number, "a second proof verdict; the first is on line " + std::to_string(verdict));
      verdict = number;
      passed = line == kProved;
    }
  }
  if (!label) throw Error(source + ": no line '" + kProofLabel + "TOP', so the proof never started");
  if (!verdict) throw Error(source + ": the proof that starts on line " + std::to_string(label) + " has no verdict");
  return passed;
}

Counterexample counterexample(const std::string& text) {
  Counterexample example;
  const auto lines = split_lines(text);
  auto start = std::find_if(lines.begin(), lines.end(), [](const std::string& line) {
    return trimmed(line).rfind("Signal Name", 0) == 0;
  });
  if (start == lines.end() || start + 1 == lines.end()) return example;

  // Rows run from below the dashed line to the first blank line.
  std::map<std::string, std::string> source, mapped;
  std::vector<std::string> order;
  for (auto line = start + 2; line != lines.end() && !trimmed(*line).empty(); ++line) {
    const auto words = split_words(*line);
    if (words.size() != 4 || words[0].empty() || words[0][0] != '\\') return {};
    const std::string name = words[0].substr(1);
    const std::string& value = words[3];
    if (name.rfind("in_", 0) == 0) {
      example.inputs.emplace_back(name.substr(3), value);
    } else if (name.rfind("gold_", 0) == 0) {
      source[name.substr(5)] = value;
      order.push_back(name.substr(5));
    } else if (name.rfind("gate_", 0) == 0) {
      mapped[name.substr(5)] = value;
    }
  }
  for (const auto& name : order) {
    auto found = mapped.find(name);
    if (found != mapped.end() && found->second != source[name]) example.outputs.push_back({name, source[name], found->second});
  }
  return example;
}

// ABC SCRIPT
const std::string kDefaultScript = "default";
const std::string kClassicScript = "classic";

namespace {

// A function without blanks and outer parentheses, so that "(A)" reads as A
std::string bare_function(const std::string& text) {
  std::string bare;
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c))) bare += c;
  while (bare.size() >= 2 && bare.front() == '(' && bare.back() == ')') bare = bare.substr(1, bare.size() - 2);
  return bare;
}

const liberty::Attribute* attribute_of(const liberty::Group& group, const std::string& name) {
  for (const auto& attribute : group.attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::string value_of(const liberty::Group& group, const std::string& name) {
  const auto* attribute = attribute_of(group, name);
  return attribute && attribute->values.size() == 1 ? attribute->values[0] : "";
}

bool is_buffer(const liberty::Group& cell) {
  if (value_of(cell, "dont_use") == "true") return false;
  std::vector<std::string> inputs;
  std::vector<const liberty::Group*> outputs;
  for (const auto& group : cell.groups) {
    if (group.type == "ff" || group.type == "latch" || group.type == "ff_bank" || group.type == "latch_bank" ||
        group.type == "statetable" || group.type == "bus" || group.type == "bundle")
      return false;
    if (group.type != "pin") continue;
    const std::string direction = value_of(group, "direction");
    for (const auto& name : group.names) {
      if (direction == "input") inputs.push_back(name);
      else if (direction == "output" || direction == "inout") outputs.push_back(&group);
      else if (direction != "internal") return false;
    }
  }
  if (inputs.size() != 1 || outputs.size() != 1) return false;
  if (attribute_of(*outputs[0], "three_state")) return false;
  return bare_function(value_of(*outputs[0], "function")) == inputs[0];
}

}  // namespace

std::vector<std::string> buffer_cells(const std::string& liberty_path) {
  const auto library = liberty::parse_file(liberty_path);
  std::vector<std::string> buffers;
  for (const auto& group : library.groups)
    if (group.type == "cell" && group.names.size() == 1 && is_buffer(group)) buffers.push_back(group.names[0]);
  return buffers;
}

const std::string& abc_script_for(const std::vector<std::string>& buffers) {
  return buffers.empty() ? kClassicScript : kDefaultScript;
}

AbcRun abc_run(const std::string& text, const std::string& source) {
  static const std::regex command(R"(ABC: \+ (\S+).*)");
  static const std::regex library(
      R"(ABC: Library ".*" from ".*" has (\d+) cells \((\d+) skipped: (\d+) seq; (\d+) tri-state; (\d+) no func; )"
      R"((\d+) dont_use; (\d+) with 2 outputs; (\d+) with 3\+ outputs\)\..*)");
  AbcRun run;
  int nothing = 0, mapping = 0, library_line = 0;
  std::vector<std::string> mappers;
  const auto lines = split_lines(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const std::string line = trimmed(lines[index]);
    std::smatch match;
    if (line == "Don't call ABC as there is nothing to map.") {
      nothing = number;
    } else if (std::regex_match(line, match, command)) {
      const std::string name = match[1];
      if (name != "&nf" && name != "map") continue;
      if (!mappers.empty() && mappers.back() != name)
        throw Error(source, number, "ABC ran both &nf and map, so the script cannot be told");
      mappers.push_back(name);
      mapping = number;
    } else if (std::regex_match(line, match, library)) {
      if (library_line) throw Error(source, number, "a second ABC library line; the first is on line " + std::to_string(library_line));
      library_line = number;
      run.kept = std::stoi(match[1]);
      run.skipped = std::stoi(match[2]);
      run.sequential = std::stoi(match[3]);
      run.three_state = std::stoi(match[4]);
      run.no_function = std::stoi(match[5]);
      run.dont_use = std::stoi(match[6]);
      run.multiple_outputs = std::stoi(match[7]) + std::stoi(match[8]);
    } else if (line.rfind("ABC: Library ", 0) == 0) {
      throw Error(source, number, "an ABC library line that is not understood: " + line);
    }
  }
  if (!mapping) {
    if (nothing) return run;
    throw Error(source + ": ABC ran neither &nf nor map, and Yosys did not say that there was nothing to map");
  }
  if (mappers.size() > 1) throw Error(source, mapping, "ABC mapped " + std::to_string(mappers.size()) + " times, where the flow runs it once");
  if (!library_line) throw Error(source + ": ABC mapped without a line that counts the library's cells");
  run.called = true;
  run.script = mappers.front() == "&nf" ? kDefaultScript : kClassicScript;
  return run;
}

// NETLIST CELLS
std::map<std::string, int> netlist_cells(const std::string& json_text, const std::string& source) {
  nlohmann::json netlist;
  try {
    netlist = nlohmann::json::parse(json_text);
  } catch (const nlohmann::json::exception& error) {
    throw Error(source + ": not JSON: " + error.what());
  }
  if (!netlist.is_object() || !netlist.contains("modules") || !netlist["modules"].is_object())
    throw Error(source + ": no modules object");
  const auto& modules = netlist["modules"];
  if (modules.empty()) throw Error(source + ": no module");
  if (modules.size() > 1) {
    std::vector<std::string> names;
    for (const auto& [name, module] : modules.items()) names.push_back(name);
    throw Error(source + ": " + std::to_string(modules.size()) + " modules (" + joined(names, ", ") +
                "), where the mapped netlist must hold its top module alone");
  }
  const auto& module = modules.begin().value();
  if (!module.contains("cells") || !module["cells"].is_object()) throw Error(source + ": the module has no cells object");

  std::map<std::string, int> counts;
  for (const auto& [name, cell] : module["cells"].items()) {
    if (!cell.contains("type") || !cell["type"].is_string()) throw Error(source + ": cell " + name + " has no type");
    ++counts[cell["type"].get<std::string>()];
  }
  if (counts.empty()) throw Error(source + ": module " + modules.begin().key() + " holds no cell");
  return counts;
}

std::map<std::string, double> library_cells(const std::string& liberty_path) {
  const auto library = liberty::parse_file(liberty_path);
  std::map<std::string, double> cells;
  for (const auto& group : library.groups) {
    if (group.type != "cell") continue;
    if (group.names.size() != 1) throw Error(liberty_path, group.line, "a cell group needs exactly one name");
    double area = 0;
    for (const auto& attribute : group.attributes) {
      if (attribute.name != "area") continue;
      if (attribute.values.size() != 1) throw Error(liberty_path, attribute.line, "area needs one value");
      try {
        std::size_t used = 0;
        area = std::stod(attribute.values[0], &used);
        if (used != attribute.values[0].size()) throw std::invalid_argument("trailing text");
      } catch (const std::exception&) {
        throw Error(liberty_path, attribute.line, "area '" + attribute.values[0] + "' is not a number");
      }
    }
    cells[group.names[0]] = area;
  }
  if (cells.empty()) throw Error(liberty_path + ": the library holds no cell");
  return cells;
}

// MAPPING AND PROOF
MapResult prove_mapped(const std::string& design, const std::string& mapped, const std::string& library,
                       const MapSetup& setup) {
  require_file(design, "design");
  require_file(mapped, "mapped netlist");
  require_file(library, "library");
  require_file(setup.prove_script, "proof script");
  if (setup.run_folder.empty()) throw Error("no run folder was given");

  MapResult result;
  result.design = fs::absolute(design).string();
  result.mapped = fs::absolute(mapped).string();
  result.library = fs::absolute(library).string();
  result.areas = library_cells(library);

  const fs::path folder = fs::absolute(setup.run_folder);
  fs::create_directories(folder);
  const std::string cells_json = (folder / "mapped_cells.json").string();
  fs::remove(cells_json);
  const auto run = run_yosys(setup, setup.prove_script,
                             {{"LIBRARY", result.library}, {"DESIGN", result.design}, {"MAPPED", result.mapped},
                              {"CELLS", cells_json}},
                             (folder / "prove.log").string());
  result.prove_log = run.log;
  result.prove_seconds = run.seconds;
  result.yosys_version = version_of(run.text);
  const auto problems = yosys_problems(run.text, run.log);

  // CELLS
  if (!fs::exists(cells_json))
    throw Error("Yosys wrote no " + cells_json + (problems.empty() ? ", log " + run.log + log_tail(run.log) : ": " + problems.front()));
  result.cells = netlist_cells(read_text(cells_json), cells_json);
  for (const auto& [type, count] : result.cells)
    if (!result.areas.count(type)) result.outside.push_back(type);

  // VERDICT
  // Yosys stops with an error when the proof fails, and also, before any
  // proof, on a cell that no model defines.
  if (run.code == 0) {
    if (!problems.empty()) throw Error(problems.front());
    result.proved = proof_passed(run.text, run.log);
    if (!result.proved) throw Error(run.log + ": the proof failed, yet Yosys exited with 0");
    return result;
  }
  const bool disproved = contains(run.text, kDisproved);
  if (disproved && !proof_passed(run.text, run.log)) {
    result.example = counterexample(run.text);
    return result;
  }
  if (!result.outside.empty()) {
    result.problem = problems.empty() ? "Yosys exited with " + std::to_string(run.code) : problems.front();
    return result;
  }
  throw Error("Yosys exited with " + std::to_string(run.code) + ", " +
              (problems.empty() ? "log " + run.log + log_tail(run.log) : problems.front()));
}

MapResult map_design(const std::string& design, const std::string& library, const MapSetup& setup) {
  require_file(design, "design");
  require_file(library, "library");
  require_file(setup.map_script, "map script");
  if (setup.run_folder.empty()) throw Error("no run folder was given");

  const auto buffers = buffer_cells(library);
  const std::string& script = abc_script_for(buffers);

  const fs::path folder = fs::absolute(setup.run_folder);
  fs::remove_all(folder);
  fs::create_directories(folder);
  const std::string mapped = (folder / "mapped.v").string();
  const auto run = run_yosys(setup, setup.map_script,
                             {{"LIBRARY", fs::absolute(library).string()},
                              {"DESIGN", fs::absolute(design).string()},
                              {"MAPPED", mapped},
                              {"ABC_SCRIPT", script}},
                             (folder / "map.log").string());
  const auto problems = yosys_problems(run.text, run.log);
  if (run.code != 0)
    throw Error("Yosys exited with " + std::to_string(run.code) + " while mapping, " +
                (problems.empty() ? "log " + run.log + log_tail(run.log) : problems.front()));
  if (!problems.empty()) throw Error(problems.front());
  if (!fs::is_regular_file(mapped)) throw Error("Yosys wrote no " + mapped + ", log " + run.log);
  const auto abc = abc_run(run.text, run.log);
  if (abc.called && abc.script != script)
    throw Error(run.log + ": ABC ran the " + abc.script + " script, where the " + script + " script was chosen");

  auto result = prove_mapped(design, mapped, library, setup);
  result.map_log = run.log;
  result.map_seconds = run.seconds;
  result.buffers = buffers;
  result.abc = abc;
  return result;
}

// COMPARISON
MapTotals totals(const MapResult& result) {
  MapTotals sum;
  for (const auto& [type, count] : result.cells) {
    sum.cells += count;
    auto area = result.areas.find(type);
    if (area != result.areas.end()) sum.area += area->second * count;
  }
  return sum;
}

// REPORT
namespace {

std::string abc_text(const MapResult& result, const std::string& library) {
  if (result.map_log.empty()) return "";
  if (!result.abc.called) return "Yosys found no logic for ABC to map.\n";
  std::ostringstream out;
  if (result.abc.script == kDefaultScript)
    out << "ABC ran its default script, which maps with &nf, because " << library << " has the buffer"
        << (result.buffers.size() > 1 ? "s " : " ") << joined(result.buffers, ", ") << ". ";
  else
    out << "ABC ran the classic map command, because " << library << " has no buffer cell and the default script's &nf "
        << "crashes without one. ";
  const auto& abc = result.abc;
  out << "It read " << abc.kept << " cells of " << library << " to map with and skipped " << abc.skipped << ": "
      << abc.sequential << " sequential, " << abc.three_state << " three-state, " << abc.no_function
      << " without a function, " << abc.dont_use << " marked dont_use and " << abc.multiple_outputs
      << " with more than one output.\n";
  return out.str();
}

std::string proof_text(const MapResult& result) {
  std::ostringstream out;
  if (result.proved) {
    out << "Proved: SAT found no input vector on which an output differs.\n";
  } else if (!result.problem.empty()) {
    out << "Not proved, because Yosys stopped first:\n\n    " << result.problem << "\n";
  } else {
    out << "Not equivalent: SAT found an input vector on which an output differs.\n";
    if (!result.example.outputs.empty()) {
      out << "\n| input | value |\n|---|---|\n";
      for (const auto& [name, value] : result.example.inputs) out << "| " << name << " | " << value << " |\n";
      out << "\n| output | design | mapped netlist |\n|---|---|---|\n";
      for (const auto& row : result.example.outputs)
        out << "| " << row[0] << " | " << row[1] << " | " << row[2] << " |\n";
      out << "\nAn x marks an output that is not driven.\n";
    }
  }
  return out.str();
}

std::string yes_no(bool value) { return value ? "yes" : "no"; }

std::string comparison_text(const MapResult& ours, const MapResult& kit) {
  const auto our_sum = totals(ours);
  const auto kit_sum = totals(kit);
  std::ostringstream out;
  out << "The design was mapped again by the same scripts with " << kit.library << " into " << kit.mapped
      << ". Each area is the sum of the area attribute of the mapping's own library over its cells.\n\n"
      << "| mapping | library | ABC script | cells | area (um2) | only the library's cells | proved |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (const auto* result : {&ours, &kit}) {
    const auto sum = result == &ours ? our_sum : kit_sum;
    out << "| " << (result == &ours ? "ours" : "kit") << " | " << fs::path(result->library).filename().string() << " | "
        << (result->map_log.empty() ? "netlist given" : result->abc.called ? result->abc.script : "nothing to map") << " | " << sum.cells << " | "
        << (result->outside.empty() ? fixed(sum.area, 3) : "n/a") << " | " << yes_no(result->outside.empty()) << " | "
        << yes_no(result->proved) << " |\n";
  }

  out << "\n";
  const int more = our_sum.cells - kit_sum.cells;
  out << "Our mapping has ";
  if (more == 0) out << "as many cells as the kit's";
  else out << std::abs(more) << (more > 0 ? " cells more" : " cells fewer") << " than the kit's";
  if (ours.outside.empty() && kit.outside.empty() && kit_sum.area > 0) {
    const double larger = our_sum.area - kit_sum.area;
    out << ", and its area is ";
    if (larger == 0) out << "the same";
    else
      out << fixed(std::abs(larger), 3) << " um2 (" << fixed(100 * std::abs(larger) / kit_sum.area, 1) << "%) "
          << (larger > 0 ? "larger" : "smaller");
    out << ".\n";
  } else {
    out << ". The areas are not compared, because a mapping holds a cell that its library lacks.\n";
  }

  // CELLS OF EACH
  std::map<std::string, std::pair<int, int>> counts;
  for (const auto& [type, count] : ours.cells) counts[type].first = count;
  for (const auto& [type, count] : kit.cells) counts[type].second = count;
  out << "\n| cell | ours | kit |\n|---|---|---|\n";
  for (const auto& [type, count] : counts)
    out << "| " << type << " | " << count.first << " | " << count.second << " |\n";
  out << "| total | " << our_sum.cells << " | " << kit_sum.cells << " |\n";

  const std::string abc = abc_text(kit, "the kit's library");
  if (!abc.empty()) out << "\n" << abc;
  if (!kit.outside.empty()) out << "\nThe kit's library has no " << joined(kit.outside, ", ") << ".\n";
  return out.str();
}

}  // namespace

std::string map_report(const MapResult& result, const MapResult* kit) {
  const bool passed = result.passed() && (!kit || kit->passed());
  std::ostringstream out;
  out << "# Mapping with our library\n\n"
      << "Generated by `probearc map` on " << result.library << " for " << result.design << ". ";
  if (!result.map_log.empty())
    out << "Yosys mapped the design with the library's cells into " << result.mapped
        << ", and the mapped netlist was then checked against the design.";
  else
    out << "The netlist " << result.mapped << " was given and checked against the design.";
  if (kit) out << " The same design was mapped with the kit's library " << kit->library << " for comparison.";
  out << "\n\nResult: " << (passed ? "passed" : "failed") << ".\n";

  // CELLS
  double total_area = 0;
  int total = 0;
  out << "\n## Cells\n\n"
      << "| cell | count | area (um2) |\n"
      << "|---|---|---|\n";
  for (const auto& [type, count] : result.cells) {
    auto area = result.areas.find(type);
    out << "| " << type << " | " << count << " | ";
    if (area == result.areas.end()) {
      out << "not in the library |\n";
    } else {
      out << fixed(area->second * count, 3) << " |\n";
      total_area += area->second * count;
    }
    total += count;
  }
  out << "| total | " << total << " | " << (result.outside.empty() ? fixed(total_area, 3) : "n/a") << " |\n";
  if (!result.outside.empty())
    out << "\nThe library has no " << joined(result.outside, ", ") << ", so the mapped netlist does not use our cells "
        << "alone.\n";
  std::vector<std::string> unused;
  for (const auto& [name, area] : result.areas)
    if (!result.cells.count(name)) unused.push_back(name);
  out << "\nCells of the library that the netlist does not use: " << (unused.empty() ? "none" : joined(unused, ", "))
      << ".\n";
  const std::string abc = abc_text(result, "the library");
  if (!abc.empty()) out << "\n" << abc;

  // PROOF
  out << "\n## Equivalence\n\n"
      << "Yosys built a miter of the design and the mapped netlist, with each library cell modelled from its function "
      << "and three_state in the Liberty, and SAT searched every input vector for an output that differs. A "
      << "three-state output that is not driven is the value x in both, so its enable is proved together with its "
      << "data.\n\n"
      << proof_text(result);
  if (kit) out << "\n### The kit's mapping\n\n" << proof_text(*kit);

  if (kit) out << "\n## Comparison with the kit's library\n\n" << comparison_text(result, *kit);

  // RUNS
  out << "\n## Runs\n\n";
  if (!result.yosys_version.empty()) out << "Yosys version: " << result.yosys_version << "\n\n";
  for (const auto* run : {&result, kit}) {
    if (!run) continue;
    const std::string whose = run == kit ? "kit's " : "";
    if (!run->map_log.empty())
      out << "- " << whose << "mapping log: " << run->map_log << " (" << fixed(run->map_seconds, 1) << " s)\n";
    out << "- " << whose << "proof log: " << run->prove_log << " (" << fixed(run->prove_seconds, 1) << " s)\n";
  }
  return out.str();
}

int map_check(const std::string& design, const std::string& library, const std::string& report,
              const MapSetup& setup, const std::string& kit_library) {
  try {
    const auto result = map_design(design, library, setup);
    MapResult kit;
    if (!kit_library.empty()) {
      MapSetup kit_setup = setup;
      kit_setup.run_folder = (fs::path(setup.run_folder) / "kit").string();
      kit = map_design(design, kit_library, kit_setup);
    }
    const MapResult* compared = kit_library.empty() ? nullptr : &kit;
    write_text(report, map_report(result, compared));

    const bool passed = result.passed() && (!compared || kit.passed());
    for (const auto* run : {&result, compared}) {
      if (!run) continue;
      const std::string whose = run == compared ? "map (kit): " : "map: ";
      const auto sum = totals(*run);
      std::cout << whose << sum.cells << " cells, " << (run->outside.empty() ? fixed(sum.area, 3) + " um2" : "area n/a")
                << ", ABC "
                << (run->abc.called ? run->abc.script + " script" : "not called") << "\n";
      if (!run->outside.empty()) std::cout << whose << "not in the library: " << joined(run->outside, ", ") << "\n";
      std::cout << whose << (run->proved ? "proved equivalent" : "not proved equivalent") << "\n";
    }
    std::cout << "map: " << (passed ? "passed" : "failed") << "; report written to " << report << "\n";
    return passed ? 0 : 1;
  } catch (const std::exception& error) {
    write_text(report, "# Mapping with our library\n\nGenerated by `probearc map` on " + library +
                           (kit_library.empty() ? "" : " and the kit's library " + kit_library) + " for " + design +
                           ". The run failed, so nothing was mapped or proved:\n\n    " + error.what() + "\n");
    throw;
  }
}

}  // namespace probearc::checks
