#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "arcs/discovery.hpp"
#include "arcs/listing.hpp"
#include "characterise/characterise.hpp"
#include "checks/checks.hpp"
#include "checks/design_path.hpp"
#include "checks/gate_loads.hpp"
#include "checks/map.hpp"
#include "checks/offset.hpp"
#include "checks/paths.hpp"
#include "common/error.hpp"
#include "device/devices.hpp"
#include "vmin/monte_carlo.hpp"
#include "vmin/monte_carlo_report.hpp"
#include "vmin/vmin.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"
#include "spice/waveform.hpp"
#include "switchlevel/model.hpp"

namespace fs = std::filesystem;
using namespace probearc;

namespace {

// The deck templates and the OpenSTA and Yosys scripts of the source tree that
// probearc was built from, so that it runs from any working folder. Only this
// file carries the path, so the module libraries stay the same in every copy.
#ifndef PROBEARC_DECKS_DIR
#error "PROBEARC_DECKS_DIR must name the source tree's decks folder (set by CMakeLists.txt)"
#endif
#ifndef PROBEARC_STA_DIR
#error "PROBEARC_STA_DIR must name the source tree's sta folder (set by CMakeLists.txt)"
#endif

struct Arguments {
  std::string command;
  std::string corner = "tt";
  std::string netlist;
  std::string out = "build";
  std::string output_file;
  std::string list;                         // discover --list FILE
  std::string report;
  std::string sta_log, spice_log;
  std::string decks;                        // --decks, empty: the source tree's
  std::string scripts;                      // --scripts, empty: the source tree's sta folder
  std::string records;                      // --records, empty: build/cells/CORNER
  int workers = 1;
  int points_per_deck = 0;                  // 0 keeps the characteriser's own
  std::string pair;
  std::string compare_with;                 // map --compare-with
  std::vector<std::string> corners;         // every --corner, in order
  int samples = 200;
  long seed = 1;
  std::vector<double> slews_ns;            // design-path and gate-loads --slew
  std::string pairs;                       // gate-loads --pairs
  std::optional<double> load_ff;           // design-path --load
  std::vector<std::string> names;
};

// HELP
// Each command's help: its synopsis, what it does, its arguments and options
// with their defaults, and what it writes. The folders are those of the code
// below and of the modules' run setups (runs/ and cache/ under --out).
struct Command {
  const char* name;
  const char* synopsis;   // after "probearc NAME"
  const char* summary;    // its line in `probearc --help`
  const char* text;       // the rest of `probearc NAME --help`
  bool decks;             // reads deck templates
  bool scripts;           // reads OpenSTA or Yosys scripts
};

const char* const kOutOption = "  --out FOLDER        the folder that it writes under (default build, in the working folder)\n";
const char* const kNetlistOption =
    "  --netlist F         the cells' SPICE or CDL netlist (default the kit's SPICE under $PDK_ROOT)\n";
const char* const kJobsOption = "  -j N                ngspice workers, one thread each (default 1)\n";

const Command kCommands[] = {
    {"corners", "[--corner C]",
     "print the corner table",
     "Prints every corner of the table, or corner C alone, one a line: its name, process section, supply,\n"
     "temperature, the kit's Liberty whose header it takes, whether the kit has tables there, and the\n"
     "process and temperature that its Vmin runs at. Runs no simulation. An unknown corner fails and\n"
     "lists the known ones.\n",
     false, false},
    {"discover", "[--netlist F] [--out FOLDER] CELL... | --list FILE [--netlist F]",
     "find each cell's function and arcs by switch-level analysis",
     "Reads each CELL from the netlist, finds its logic function, three-state condition and arcs by\n"
     "switch-level analysis, and prints them. Runs no simulation. A cell that is sequential, has no\n"
     "output or holds a device other than a transistor is refused with its reason (exit 1).\n"
     "With --list, it runs discovery on every cell of the netlist instead, writes the names of the\n"
     "accepted cells to FILE, and prints one line for each refused cell with its reason. Any other\n"
     "error, such as a garbled card, fails the listing.\n"
     "\n"
     "  CELL...             cells of the netlist\n"
     "  --list FILE         list the accepted cells of the netlist, sorted and one a line, in FILE;\n"
     "                      takes no CELL\n"
     "%NETLIST%%OUT%"
     "\n"
     "Writes under --out:\n"
     "  discovery/CELL.json   the discovered function, three-state condition and arcs\n"
     "With --list it writes FILE only, and only when its text changes, so that its time stays.\n",
     false, false},
    {"prove", "[--corner C] [-j N] [--out FOLDER] [--netlist F] CELL...",
     "prove each cell's function and sensitise every arc in ngspice",
     "Simulates every input vector of each CELL and every discovered arc in ngspice, and prints how many\n"
     "vectors give the discovered output and how many arcs are sensitised. Exits 1 when one is not.\n"
     "\n"
     "  CELL...             cells of the netlist\n"
     "  --corner C          a Liberty corner of the table (`probearc corners`; default tt)\n"
     "%JOBS%%OUT%%NETLIST%"
     "\n"
     "Writes under --out:\n"
     "  runs/CORNER/        the ngspice decks and logs, one folder per worker\n"
     "  cache/              the simulation results by deck hash, which later runs reuse\n",
     true, false},
    {"characterise", "[--corner C] [-j N] [--points-per-deck N] [--pair RELATED] [--out FOLDER] [--netlist F] CELL...",
     "characterise cells into Liberty, with the Vmin of every arc",
     "Characterises each CELL from its transistor netlist: discovers its function and arcs, proves them\n"
     "in ngspice, measures its NLDM tables on a grid refined until bilinear interpolation holds, and\n"
     "writes a Liberty cell. A cell whose tables miss their bound is left out, with its measured error.\n"
     "Each written cell also gets the Vmin bisection of every arc at the corner's process, as\n"
     "`probearc vmin` runs it, and each timing group holds its arc's Vmin as probearc_vmin.\n"
     "\n"
     "  CELL...             cells of the netlist, all checked before any simulation\n"
     "  --corner C          a Liberty corner of the table (`probearc corners`; default tt)\n"
     "%JOBS%"
     "  --points-per-deck N operating points in one ngspice deck (default 16)\n"
     "  --pair RELATED      measure only the pin pairs of related pin RELATED, without pin capacitance,\n"
     "                      into a record of their own; writes no Liberty and runs no Vmin\n"
     "%OUT%%NETLIST%"
     "\n"
     "Writes under --out:\n"
     "  cells/CORNER/CELL.json           the record: discovery, function proof, refinement of each pin pair\n"
     "  cells/CORNER/CELL.lib            the Liberty cell, when every table holds its bound\n"
     "  cells/CORNER/CELL.missed         instead of CELL.lib, why the cell is left out of the library\n"
     "  cells/CORNER/CELL.RELATED.json   with --pair, the record of RELATED's pairs only\n"
     "  vmin/P_T/CELL.json               the Vmin bisection of every arc of a written cell, at the\n"
     "                                   corner's process and temperature (ss_125C)\n"
     "  runs/CORNER/, runs/vmin/P_T/     the ngspice decks and logs, one folder per worker\n"
     "  cache/                           the simulation results by deck hash, which later runs reuse\n"
     "A cell left out of the library still exits 0; `probearc merge` joins the CELL.lib files.\n",
     true, false},
    {"merge", "[--corner C] -o FILE CELL.lib...",
     "join cell Liberty files into one library",
     "Joins the Liberty cells of the CELL.lib files that characterise wrote into one library named\n"
     "probearc_CORNER, under the shipped Liberty header of the corner, and prints how many cells it wrote.\n"
     "\n"
     "  CELL.lib...         cell files, e.g. build/cells/tt/*.lib\n"
     "  -o FILE             the library to write (its folder is made)\n"
     "  --corner C          the corner whose shipped header it takes (default tt)\n"
     "\n"
     "Writes FILE only.\n",
     false, false},
    {"compare-kit", "[--corner C] --report FOLDER [--netlist F] LIB CELL...",
     "compare discovered arcs and our tables with the shipped Liberty",
     "Compares each CELL's discovered function, three_state and arcs with the shipped Liberty of the\n"
     "corner, by truth table, and the tables of LIB with the shipped tables. Exits 1 when a function\n"
     "or three_state differs, or when no table of LIB matches one of the kit's.\n"
     "\n"
     "  LIB                 our library\n"
     "  CELL...             its cells to compare, all in the netlist\n"
     "  --report FOLDER     the folder of the two reports\n"
     "  --corner C          the corner (default tt)\n"
     "%NETLIST%"
     "\n"
     "Writes FOLDER/kit_arcs_CORNER.md and FOLDER/kit_tables_CORNER.md, and nothing under --out.\n",
     false, false},
    {"replay", "[--corner C] [-j N] --report FILE [--out FOLDER] [--netlist F] LIB CELL...",
     "replay the tables of a library at fresh points in ngspice",
     "Replays every delay, transition and disable table of each CELL of LIB at fresh points in ngspice\n"
     "from deck templates of its own, and checks max_capacitance in every side state. Exits 1 when a\n"
     "point misses its bound (5% or 2 ps, the larger).\n"
     "\n"
     "  LIB                 the library under test\n"
     "  CELL...             its cells to replay, all in the netlist\n"
     "  --report FILE       the report to write\n"
     "  --corner C          the corner (default tt)\n"
     "%JOBS%%OUT%%NETLIST%"
     "\n"
     "Writes FILE, and under --out:\n"
     "  runs/replay/CORNER/, runs/replay_disable/CORNER/   the ngspice decks and logs\n"
     "  cache/              the simulation results by deck hash, which later runs reuse\n",
     true, false},
    {"offset", "[--corner C] [-j N] --report FILE [--out FOLDER] [--netlist F] LIB CELL...",
     "check OpenSTA against ngspice on three-state outputs",
     "Times the combinational and enable edges of the three-state outputs of each CELL of LIB in OpenSTA\n"
     "(sta/tristate_offset.tcl of the source tree) and in ngspice at equal external load, after checking\n"
     "that the pin capacitance that OpenSTA adds is the one that LIB writes. Exits 1 when a row misses\n"
     "its bound (5% or 2 ps, the larger).\n"
     "\n"
     "  LIB                 the library under test\n"
     "  CELL...             its cells with a three-state output, all in the netlist\n"
     "  --report FILE       the report to write\n"
     "  --corner C          the corner (default tt)\n"
     "%JOBS%%OUT%%NETLIST%"
     "\n"
     "Writes FILE, and under --out:\n"
     "  offset/CORNER/CELL/  design.v, stimulus.tcl and the OpenSTA log sta.log\n"
     "  runs/replay/CORNER/ the ngspice decks and logs\n"
     "  cache/              the simulation results by deck hash, which later runs reuse\n",
     true, true},
    {"paths", "--sta LOG --spice LOG --report FILE",
     "compare the timed paths of an OpenSTA log and an ngspice log",
     "Compares every path delay of the chain in the OpenSTA log with the ngspice log (sta/Makefile makes\n"
     "both) and exits 1 when a path misses its bound of 10%.\n"
     "\n"
     "  --sta LOG           the OpenSTA log of sta/timed_path.tcl\n"
     "  --spice LOG         the ngspice log of the chain deck\n"
     "  --report FILE       the report to write\n"
     "\n"
     "Writes FILE only.\n",
     false, false},
    {"chain", "[--corner C] [--netlist F] -o FOLDER DESCRIPTION LIB",
     "write the timed-path chain of a description",
     "Builds the chain of DESCRIPTION (e.g. sta/chain.txt) from the cells that LIB holds, leaving out the\n"
     "stages whose cell it lacks. The deck takes the corner's model section, supply and temperature, and\n"
     "its measure levels and input ramp from the thresholds and slew_derate_from_library of LIB, whose\n"
     "header must be at the corner.\n"
     "\n"
     "  DESCRIPTION         the chain's stages\n"
     "  LIB                 the library under test\n"
     "  -o FOLDER           the folder to write\n"
     "  --corner C          a corner with a Liberty (default tt)\n"
     "%NETLIST%"
     "\n"
     "Writes FOLDER/chain.v, chain.tcl, chain.sp and chain.spef.\n",
     false, false},
    {"formats", "[--corner C] -o FOLDER --report FILE [--netlist F] DESCRIPTION LIB CELL.lib...",
     "check that OpenSTA reads the written Liberty, SPEF and SDF",
     "Has OpenSTA read LIB, each CELL.lib in a library of its own, and the SPEF and SDF of the chain of\n"
     "DESCRIPTION (sta/read_all.tcl of the source tree), and compares the paths that the SDF gives with\n"
     "those from the Liberty and the SPEF (sta/sdf_path.tcl). Fails on an error or unexpected line.\n"
     "\n"
     "  DESCRIPTION         the chain's stages (e.g. sta/chain.txt)\n"
     "  LIB                 the merged library\n"
     "  CELL.lib...         the cell files\n"
     "  -o FOLDER           the folder to write\n"
     "  --report FILE       the report to write\n"
     "  --corner C          the corner of the chain and of the shipped header that wraps each cell file\n"
     "                      (default tt); LIB's header must be at it\n"
     "%NETLIST%"
     "\n"
     "Writes FILE, and in FOLDER:\n"
     "  chain/              chain.v, chain.tcl, chain.sp, chain.spef and chain.sdf\n"
     "  cells/CELL.lib      each cell file wrapped in a library\n"
     "  sdf_write.log, sdf_read.log, sdf_write_paths.txt, sdf_read_paths.txt, read_all.log\n",
     false, true},
    {"map", "-o FOLDER --report FILE [--compare-with KITLIB] LIB DESIGN",
     "map a design with a library in Yosys and prove it equivalent",
     "Maps the Verilog DESIGN with the cells of LIB in Yosys (sta/map.tcl of the source tree) and proves\n"
     "the mapped netlist equivalent to it (sta/map_prove.tcl). ABC runs its default script when LIB has\n"
     "a buffer cell and the classic map command when it has none, and the report says which ran. With\n"
     "--compare-with, the design is also mapped and proved with KITLIB by the same scripts, and the report\n"
     "compares the cell counts and areas of the two mappings. Exits 1 when a mapping holds a cell that\n"
     "its library lacks or is not proved equivalent.\n"
     "\n"
     "  LIB                 the library\n"
     "  DESIGN              the Verilog design (e.g. sta/map_design.v, sta/alu16.v)\n"
     "  -o FOLDER           the folder to write, emptied first\n"
     "  --report FILE       the report to write\n"
     "  --compare-with KITLIB\n"
     "                      a second library to map with, e.g. the kit's Liberty of the same corner\n"
     "\n"
     "Writes FILE, and in FOLDER: mapped.v, map.log, mapped_cells.json and prove.log, and the same four\n"
     "files of KITLIB's mapping in FOLDER/kit.\n",
     false, true},
    {"design-path", "[--corner C] [--records DIR] [--slew NS] [--load FF] [--netlist F] -o FOLDER --report FILE LIB NETLIST.v",
     "time a mapped design's worst paths in OpenSTA and ngspice",
     "Times the mapped gate-level NETLIST.v (one module of LIB's cells) in OpenSTA with LIB\n"
     "(sta/design_path.tcl of the source tree), at one input transition on every input and one load on\n"
     "every output, and simulates its worst path to a rising endpoint and its worst path to a\n"
     "falling endpoint in ngspice from the kit's SPICE netlist (decks/design_path.sp). Each side input of a\n"
     "path cell is held at the slowest state of the cell's characterisation record that sensitises the\n"
     "arc, or else at a state that the Liberty function shows to sensitise it. Every other cell on a path\n"
     "net is in the deck as a load, and so is every cell that such a load drives, down its fan-out. Exits\n"
     "1 when either OpenSTA path delay differs from ngspice by more than 10%.\n"
     "\n"
     "  LIB                 the library under test\n"
     "  NETLIST.v           the mapped netlist (e.g. mapped.v of `probearc map`)\n"
     "  -o FOLDER           the run folder\n"
     "  --report FILE       the report to write\n"
     "  --corner C          a Liberty corner of the table (default tt)\n"
     "  --records DIR       the characterisation records CELL.json (default build/cells/CORNER in the\n"
     "                      working folder; without a record a cell's side states come from its function)\n"
     "  --slew NS           the input transition between the library's slew thresholds (default 0.0966)\n"
     "  --load FF           the capacitance on every output port, 0 for the cell inputs alone (default 10)\n"
     "%NETLIST%"
     "\n"
     "Writes FILE, and in FOLDER: sta.log, and under spice/ the decks and logs of both paths with the\n"
     "corner's model section.\n",
     true, true},
    {"gate-loads", "[--corner C] [-j N] [--records DIR] --slew NS... [--pairs F] [--netlist F] -o FOLDER --report FILE LIB DESIGN.v...",
     "time paths into nets of gate inputs in OpenSTA and ngspice",
     "Runs design-path on each mapped DESIGN.v at each input transition, with no load of its own on any\n"
     "output port, so that each end net carries only the cell inputs on it (the designs of sta/gate_loads).\n"
     "A design with a cell that LIB lacks is left out and named. Exits 1 when an OpenSTA path delay differs\n"
     "from ngspice by more than 10%, or by more than 20% for a design of a pair of --pairs, or when OpenSTA\n"
     "lies more than 10% beyond the span of a pair's two ngspice figures.\n"
     "\n"
     "  LIB                 the library under test\n"
     "  DESIGN.v            mapped netlists of LIB's cells, each named by its file's stem\n"
     "  -o FOLDER           the run folder, one folder DESIGN_TRANSITION in it per run\n"
     "  --report FILE       the summary report to write\n"
     "  --corner C          a Liberty corner of the table (default tt)\n"
     "  --records DIR       the characterisation records CELL.json (default build/cells/CORNER)\n"
     "  --slew NS           an input transition, at least one (make gate-loads gives 0.05 and 0.5)\n"
     "  -j N                design-path runs at once, each with one ngspice (default 1)\n"
     "  --pairs F           rows of DESIGN PARTNER: a chain with open copies and the same chain with\n"
     "                      loaded copies (make gate-loads gives sta/gate_loads/unseen_loads.txt)\n"
     "%NETLIST%"
     "\n"
     "Writes FILE, and in each run folder the design-path report design_path.md, sta.log and spice/.\n",
     true, true},
    {"devices", "[--corner C] [-j N] [--samples N] [--seed S] [--out FOLDER] [--netlist F] CELL...",
     "extract the device terms of the cells' transistor geometries",
     "Sweeps every transistor geometry of the CELLs at process corner C in ngspice and extracts Vt,lin,\n"
     "Vt,sat, SS, n, lambda and beta, checked against a second method. At tt it also draws the global\n"
     "and mismatch spread of Vt,sat from the kit's statistical sections.\n"
     "\n"
     "  CELL...             cells of the netlist, all checked before any simulation\n"
     "  --corner C          the process corner: tt, ff, ss, fs or sf (default tt)\n"
     "%JOBS%"
     "  --samples N         global samples and mismatch pairs of the tt spread (default 200)\n"
     "  --seed S            the first seed of the spread (default 1)\n"
     "%OUT%%NETLIST%"
     "\n"
     "Writes under --out:\n"
     "  devices/CORNER.json the device terms of every geometry\n"
     "  devices/spread.json at tt, the global and mismatch spread\n"
     "  runs/devices/       the ngspice decks and logs of each run (CORNER, check_CORNER, global, mos_tt_mismatch)\n"
     "  cache/              the simulation results by deck hash, which later runs reuse\n",
     true, false},
    {"equation", "--report FILE [--corner C]... [--samples N] [--out FOLDER] [--netlist F] CELL...",
     "evaluate equation (1) of the Vmin estimate for every arc",
     "Evaluates equation (1) of the Vmin estimation method for every arc of each CELL from what\n"
     "`probearc devices` wrote under --out. Runs no simulation.\n"
     "\n"
     "  CELL...             cells of the netlist, all checked first\n"
     "  --report FILE       the report to write\n"
     "  --corner C          a process corner to evaluate, repeatable (default tt, ff, ss, fs and sf)\n"
     "  --samples N         the sample count of the estimate (default 200)\n"
     "  --out FOLDER        the folder that holds devices/ (default build, in the working folder)\n"
     "%NETLIST%"
     "\n"
     "Reads devices/spread.json and devices/CORNER.json under --out, and writes FILE only.\n",
     false, false},
    {"vmin", "[--corner C] [-j N] [--report FILE] [--out FOLDER] [--netlist F] CELL...",
     "find the Vmin of every arc by bisection",
     "Finds the Vmin of every arc of each CELL at the process and temperature of corner C by bisection\n"
     "from [50 mV, 1.2 V] to a 2 mV bracket, repeats it from another bracket, and runs a transient with\n"
     "10 ms holds at both ends of one arc per cell.\n"
     "Exits 3 when an arc has no Vmin, its repeat disagrees or the 10 ms transient disagrees with the DC\n"
     "verdict (a listed miss).\n"
     "\n"
     "  CELL...             cells of the netlist, all checked before any simulation\n"
     "  --corner C          a corner of the table; Vmin takes its process and temperature, so that\n"
     "                      slow_1p08V_125C and slow_1p35V_125C both run at ss_125C (default tt)\n"
     "%JOBS%"
     "  --report FILE       a report to write (default none)\n"
     "%OUT%%NETLIST%"
     "\n"
     "Writes under --out:\n"
     "  vmin/P_T/CELL.json      every arc's bisection, its repeat and the transient check, at process P\n"
     "                          and temperature T (ss_125C, ff_m40C, tt_25C)\n"
     "  runs/vmin/P_T/          the ngspice decks and logs, one folder per worker\n"
     "  cache/                  the simulation results and Vmin judgements, which later runs reuse\n",
     true, false},
    {"monte-carlo", "[--corner C]... [-j N] [--samples N] [--seed S] --report FILE [--out FOLDER] [--netlist F] CELL...",
     "Monte Carlo of the Vmin of every arc, with the pair tests",
     "Runs the Vmin bisection of every arc of each CELL in --samples Monte Carlo samples at each process\n"
     "corner, with the nominal run, the estimate of equation (1), and the pair test of each deck against\n"
     "the mismatch and global references. Needs `probearc devices` at every corner (and tt for the\n"
     "spread) under the same --out. Exits 3 when a sample has no Vmin or a pair test fails.\n"
     "\n"
     "  CELL...             cells of the netlist, all checked before any simulation\n"
     "  --report FILE       the report to write\n"
     "  --corner C          a corner of the table, repeatable; the samples take its process and\n"
     "                      temperature (default tt, ff, ss, fs and sf at 25 C)\n"
     "%JOBS%"
     "  --samples N         samples per cell and corner, 50 to 200 (default 200)\n"
     "  --seed S            the first sample's seed (default 1)\n"
     "%OUT%%NETLIST%"
     "\n"
     "Reads devices/spread.json and devices/PROCESS.json under --out (equation (1) takes the terms\n"
     "extracted at 25 C whatever the temperature), and writes under --out:\n"
     "  vmin_mc/P_T/CELL.json   every sample's bisection and pair values, at process P and temperature T\n"
     "  runs/vmin/P_T/, runs/vmin_mc/P_T/, runs/devices/   the ngspice decks and logs\n"
     "  cache/              the simulation results and Vmin judgements, which later runs reuse\n",
     true, false},
};

const Command* find_command(const std::string& name) {
  for (const auto& command : kCommands) {
    if (name == command.name) return &command;
  }
  return nullptr;
}

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
  for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

std::string command_help(const Command& command) {
  std::string text = replace_all(command.text, "%OUT%", kOutOption);
  text = replace_all(text, "%NETLIST%", kNetlistOption);
  text = replace_all(text, "%JOBS%", kJobsOption);
  return std::string("usage: probearc ") + command.name + " " + command.synopsis + "\n\n" + text +
         "\nOptions of every command:\n"
         "  --decks DIR         the deck templates" + (command.decks ? "" : " (this command reads none)") +
         "\n                      (default " + PROBEARC_DECKS_DIR + ", of the source tree)\n"
         "  --scripts DIR       the OpenSTA and Yosys scripts" + (command.scripts ? "" : " (this command reads none)") +
         "\n                      (default " + PROBEARC_STA_DIR + ", of the source tree)\n"
         "  -h, --help          this help\n"
         "Exit: 0 done, 1 a failure or a check that fails, 2 a usage error" +
         (std::string(command.name) == "vmin" || std::string(command.name) == "monte-carlo" ? ", 3 a listed miss" : "") +
         ".\n";
}

std::string global_help() {
  std::string text =
      "usage: probearc COMMAND [OPTION...] [ARGUMENT...]\n"
      "\n"
      "probearc characterises SG13G2 standard cells from their transistor netlists with ngspice.\n"
      "\n"
      "Commands:\n";
  for (const auto& command : kCommands) {
    std::string name = command.name;
    text += "  " + name + std::string(name.size() < 14 ? 14 - name.size() : 1, ' ') + command.summary + "\n";
  }
  text += std::string(
              "\n"
              "`probearc COMMAND --help` gives a command's arguments, defaults and the folders that it writes.\n"
              "Every command takes --decks DIR, the deck templates (default ") +
          PROBEARC_DECKS_DIR + "),\nand --scripts DIR, the OpenSTA and Yosys scripts (default " + PROBEARC_STA_DIR + ").\n";
  return text;
}

std::string current_command;   // the command of the usage errors' pointer

[[noreturn]] void usage(const std::string& message) {
  std::cerr << "probearc: " << message << "\n";
  if (find_command(current_command))
    std::cerr << "`probearc " << current_command << " --help` gives its arguments and options.\n";
  else
    std::cerr << "`probearc --help` lists the commands.\n";
  std::exit(2);
}

[[noreturn]] void print_and_exit(const std::string& text) {
  std::cout << text;
  std::exit(0);
}

// A whole number in [low, high], or a usage error that names the option
long whole_number(const std::string& option, const std::string& text, long low, long high) {
  long parsed = 0;
  try {
    std::size_t used = 0;
    parsed = std::stol(text, &used);
    if (used != text.size()) throw std::invalid_argument(text);
  } catch (const std::exception&) {
    usage(option + " needs a whole number, not '" + text + "'");
  }
  if (parsed < low || parsed > high)
    usage(option + " needs a number from " + std::to_string(low) + " to " + std::to_string(high) + ", not " + text);
  return parsed;
}

// A decimal number from low to high (low itself allowed only when
// low_allowed), or usage() naming the option
double decimal_number(const std::string& option, const std::string& text, double low, bool low_allowed, double high) {
  double parsed = 0;
  try {
    std::size_t used = 0;
    parsed = std::stod(text, &used);
    if (used != text.size()) throw std::invalid_argument(text);
  } catch (const std::exception&) {
    usage(option + " needs a number, not '" + text + "'");
  }
  if (!std::isfinite(parsed) || parsed < low || (parsed == low && !low_allowed) || parsed > high) {
    std::ostringstream range;
    range << (low_allowed ? "from " : "above ") << low << " to " << high;
    usage(option + " needs a number " + range.str() + ", not " + text);
  }
  return parsed;
}

Arguments parse(int argc, char** argv) {
  if (argc < 2) usage("no command");
  Arguments args;
  args.command = argv[1];
  if (args.command == "--help" || args.command == "-h") print_and_exit(global_help());
  if (args.command == "help") {
    if (argc < 3) print_and_exit(global_help());
    const Command* command = find_command(argv[2]);
    if (!command) usage(std::string("unknown command ") + argv[2]);
    print_and_exit(command_help(*command));
  }
  const Command* command = find_command(args.command);
  if (!command) usage(args.command[0] == '-' ? "the command comes first, before " + args.command
                                              : "unknown command " + args.command);
  current_command = args.command;
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "--help" || word == "-h") print_and_exit(command_help(*command));
  }
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) usage(word + " needs a value");
      return argv[++i];
    };
    if (word == "--corner") {
      args.corner = value();
      args.corners.push_back(args.corner);
    } else if (word == "--samples") {
      args.samples = static_cast<int>(whole_number(word, value(), 3, 100000));
    } else if (word == "--seed") {
      args.seed = whole_number(word, value(), 1, 1000000000);
    }
    else if (word == "--slew") args.slews_ns.push_back(decimal_number(word, value(), 0, false, 100));
    else if (word == "--load") args.load_ff = decimal_number(word, value(), 0, true, 100000);
    else if (word == "--netlist") args.netlist = value();
    else if (word == "--out") args.out = value();
    else if (word == "--decks") args.decks = value();
    else if (word == "--scripts") args.scripts = value();
    else if (word == "--records") args.records = value();
    else if (word == "--pairs") args.pairs = value();
    else if (word == "-o") args.output_file = value();
    else if (word == "--list") args.list = value();
    else if (word == "--report") args.report = value();
    else if (word == "--sta") args.sta_log = value();
    else if (word == "--spice") args.spice_log = value();
    else if (word == "--pair") args.pair = value();
    else if (word == "--compare-with") args.compare_with = value();
    else if (word == "--points-per-deck") args.points_per_deck = static_cast<int>(whole_number(word, value(), 1, 100000));
    else if (word == "-j") args.workers = static_cast<int>(whole_number(word, value(), 1, 4096));
    else if (!word.empty() && word[0] == '-') usage("unknown option " + word);
    else args.names.push_back(word);
  }
  if (args.command != "characterise" && (args.points_per_deck > 0 || !args.pair.empty()))
    usage("--points-per-deck and --pair serve characterise only");
  if (args.command != "map" && !args.compare_with.empty()) usage("--compare-with serves map only");
  if (args.command != "discover" && !args.list.empty()) usage("--list serves discover only");
  if (args.command != "design-path" && args.load_ff) usage("--load serves design-path only");
  if (args.command != "design-path" && args.command != "gate-loads" && !args.slews_ns.empty())
    usage("--slew serves design-path and gate-loads only");
  if (args.command == "design-path" && args.slews_ns.size() > 1) usage("design-path takes one --slew");
  if (args.command != "gate-loads" && !args.pairs.empty()) usage("--pairs serves gate-loads only");
  // A --decks or --scripts folder is checked whichever command it is given to
  for (auto [option, folder] : {std::pair{"--decks", &args.decks}, std::pair{"--scripts", &args.scripts}}) {
    if (folder->empty()) continue;
    *folder = fs::absolute(*folder).lexically_normal().string();
    if (!fs::is_directory(*folder)) throw Error(std::string(option) + " folder " + *folder + " does not exist");
  }
  if (args.netlist.empty()) args.netlist = netlist::default_netlist_path();
  return args;
}

// The folder that the option names, or else the source tree's own
std::string source_folder(const std::string& given, const char* built_in, const std::string& option) {
  if (!given.empty()) return given;
  if (!fs::is_directory(built_in))
    throw Error(std::string("folder ") + built_in + " of the source tree that probearc was built from does not exist; give " +
                option + " DIR");
  return built_in;
}

std::string decks_dir(const Arguments& args) { return source_folder(args.decks, PROBEARC_DECKS_DIR, "--decks"); }

std::string sta_script(const Arguments& args, const std::string& name) {
  return (fs::path(source_folder(args.scripts, PROBEARC_STA_DIR, "--scripts")) / name).string();
}

// Every named cell is looked up before anything runs, so one error names all
// the cells that the netlist lacks
void check_cells(const Arguments& args, std::size_t first = 0) {
  std::vector<std::string> cells(args.names.begin() + std::min(first, args.names.size()), args.names.end());
  netlist::check_cells(args.netlist, cells);
}

void write_file(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path);
  if (!out) throw Error("cannot write " + path.string());
  out << text;
  if (!out) throw Error("write to " + path.string() + " failed");
}

characterise::Options options_from(const Arguments& args) {
  characterise::Options options;
  options.netlist = fs::absolute(args.netlist).string();
  options.out_dir = fs::absolute(args.out).string();
  options.decks_dir = decks_dir(args);
  options.workers = args.workers;
  if (args.points_per_deck > 0) options.points_per_deck = args.points_per_deck;
  options.pair_related = args.pair;
  return options;
}

// Every cell of the netlist, for a set that takes its cells from discovery
int list_cells(const Arguments& args) {
  if (!args.names.empty()) usage("--list takes every cell of the netlist, so it takes no CELL");
  const auto listing = arcs::list_netlist(args.netlist);
  for (const auto& refused : listing.refused) std::cout << "refused " << refused.cell << ": " << refused.reason << "\n";
  const bool written = arcs::write_accepted(listing, args.list);
  std::cout << listing.accepted.size() << " cells accepted and " << listing.refused.size() << " refused; " << args.list
            << (written ? " written" : " unchanged") << "\n";
  return 0;
}

int discover(const Arguments& args) {
  if (!args.list.empty()) return list_cells(args);
  if (args.names.empty()) usage("discover needs at least one cell");
  check_cells(args);
  for (const auto& name : args.names) {
    auto cell = netlist::read_cell(args.netlist, name);
    auto discovery = arcs::discover(cell);
    std::cout << arcs::to_text(discovery) << "\n";
    write_file(fs::path(args.out) / "discovery" / (name + ".json"), arcs::to_json(discovery).dump(2) + "\n");
  }
  return 0;
}

int prove(const Arguments& args) {
  if (args.names.empty()) usage("prove needs at least one cell");
  check_cells(args);
  characterise::Characteriser characteriser(corner_named(args.corner), options_from(args));
  int failures = 0;
  for (const auto& name : args.names) {
    auto cell = netlist::read_cell(args.netlist, name);
    auto discovery = arcs::discover(cell);
    for (const auto& proof : characteriser.prove_function(discovery, cell)) {
      std::cout << name << ": " << proof.vectors.size() - proof.misses.size() << " of " << proof.vectors.size()
                << " input vectors give " << proof.output << " as discovered\n";
      for (const auto& miss : proof.misses) std::cout << "  function proof: " << miss << "\n";
      failures += static_cast<int>(proof.misses.size());
    }
    auto failed = characteriser.prove(discovery, cell);
    std::map<std::string, std::size_t> of_type;
    for (const auto& arc : discovery.arcs) ++of_type[arc.timing_type];
    std::cout << name << ": " << discovery.arcs.size() - failed.size() << " of " << discovery.arcs.size()
              << " arcs sensitised (";
    for (const auto& [type, count] : of_type) std::cout << (type == of_type.begin()->first ? "" : ", ") << count << " " << type;
    std::cout << ")\n";
    for (const auto& line : failed) std::cout << "  not sensitised: " << line << "\n";
    failures += static_cast<int>(failed.size());
  }
  return failures == 0 ? 0 : 1;
}

vmin::Options vmin_options(const Arguments& args) {
  vmin::Options options;
  options.decks_dir = decks_dir(args);
  options.out_dir = fs::absolute(args.out).string();
  options.netlist = fs::absolute(args.netlist).string();
  options.workers = args.workers;
  return options;
}

// Every timing group gets the arc's Vmin at this corner, from the nominal
// bisection of the same netlist. An arc without a Vmin, or whose repeat
// disagrees, gets none and is printed.
void annotate_vmin(liberty::Cell& cell, const Arguments& args) {
  auto corner = vmin_condition(corner_named(args.corner));
  auto result = vmin::run_cell(corner, netlist::read_cell(args.netlist, cell.name), vmin_options(args), 0);
  write_file(fs::path(args.out) / "vmin" / corner.name / (cell.name + ".json"), vmin::to_json(result).dump(1) + "\n");
  // The transient check's arc keeps its Vmin only if the 10 ms run agrees
  std::string unsettled;
  if (result.has_transient && !result.transient.agrees()) unsettled = result.transient.arc;
  for (auto& pin : cell.pins) {
    for (auto& timing : pin.timing) {
      for (const auto& arc : result.arcs) {
        std::string name = arc.related_pin + " to " + arc.output + (arc.when.empty() ? "" : " when " + arc.when);
        if (arc.output == pin.name && arc.related_pin == timing.related_pin && arc.timing_type == timing.timing_type &&
            arc.when == timing.when && arc.found() && arc.agrees && !(arc.timing_type == "combinational" && name == unsettled))
          timing.vmin = arc.first.vmin();
      }
    }
  }
  for (const auto& miss : vmin::misses(result)) std::cout << "vmin miss: " << miss << "\n";
}

int characterise_cells(const Arguments& args) {
  if (args.names.empty()) usage("characterise needs at least one cell");
  check_cells(args);
  characterise::Characteriser characteriser(corner_named(args.corner), options_from(args));
  fs::path folder = fs::path(args.out) / "cells" / args.corner;
  for (const auto& name : args.names) {
    auto record = characteriser.characterise(name);

    // One pin's pairs: a record of its own beside the cell's, and no Liberty
    if (!args.pair.empty()) {
      write_file(folder / (name + "." + args.pair + ".json"), characteriser.to_json(record).dump(2) + "\n");
      std::cout << name << ": pairs of " << args.pair << " measured, " << record.transients << " transients\n";
      for (const auto& line : record.left_out) std::cout << line << "\n";
      continue;
    }
    write_file(folder / (name + ".json"), characteriser.to_json(record).dump(2) + "\n");
    fs::remove(folder / (name + ".lib"));
    fs::remove(folder / (name + ".missed"));
    if (record.cell_ok) {
      liberty::Cell cell = characteriser.to_liberty(record);
      annotate_vmin(cell, args);
      write_file(folder / (name + ".lib"), liberty::write_cell(cell));
      std::cout << name << ": written, " << record.transients << " transients\n";
    } else {
      std::string text;
      for (const auto& line : record.left_out) text += line + "\n";
      write_file(folder / (name + ".missed"), text);
      std::cout << name << ": left out of the library, " << record.transients << " transients\n" << text;
    }
  }
  return 0;
}

int merge(const Arguments& args) {
  if (args.output_file.empty()) usage("merge needs -o FILE");
  auto corner = corner_named(args.corner);
  auto header = liberty::read_header(characterise::shipped_liberty_path(corner));
  const auto waveform = spice::read_driver_waveform((fs::path(decks_dir(args)) / "driver_waveform.txt").string(),
                                                    header.slew_lower_threshold_pct_rise / 100,
                                                    header.slew_upper_threshold_pct_rise / 100);
  header.driver_waveform_time = waveform.time;
  header.driver_waveform_share = waveform.share;
  write_file(args.output_file, liberty::merge_cell_files(header, "probearc_" + args.corner, args.names));
  std::cout << "merge: " << args.names.size() << (args.names.size() == 1 ? " cell" : " cells") << " written to "
            << args.output_file << " (library probearc_" << args.corner << ")\n";
  return 0;
}

int compare_kit(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("compare-kit needs --report FOLDER, a library and cells");
  check_cells(args, 1);
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  auto corner = corner_named(args.corner);
  return checks::compare_kit(corner, args.netlist, args.names.front(), cells, args.report);
}

int replay(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("replay needs --report FILE, a library and cells");
  check_cells(args, 1);
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  checks::ReplaySetup setup;
  setup.netlist = fs::absolute(args.netlist).string();
  setup.out_dir = fs::absolute(args.out).string();
  setup.decks_dir = decks_dir(args);
  setup.workers = args.workers;
  setup.waveform = checks::driver_waveform_of(liberty::read_header(args.names.front()));
  checks::ReplayBench bench(corner_named(args.corner), setup);
  return checks::replay(bench, args.names.front(), cells, args.report);
}

int paths(const Arguments& args) {
  if (args.sta_log.empty() || args.spice_log.empty() || args.report.empty())
    usage("paths needs --sta LOG, --spice LOG and --report FILE");
  return checks::timed_paths(args.sta_log, args.spice_log, args.report, 0.10);
}

int chain(const Arguments& args) {
  if (args.output_file.empty() || args.names.size() != 2) usage("chain needs -o FOLDER, a description and a library");
  const auto chain = checks::write_chain(args.names[0], args.names[1], args.netlist, args.output_file, corner_named(args.corner));
  for (const auto& stage : chain.left_out)
    std::cout << "chain: stage " << stage.name << " left out, " << stage.cell << " is not in " << args.names[1] << "\n";
  std::cout << "chain:";
  for (const auto& stage : chain.stages) std::cout << " " << stage.name;
  std::cout << (chain.short_inverting ? ", inverting" : ", not inverting") << ", at " << args.corner << ", written to "
            << args.output_file << "\n";
  return 0;
}

int offset(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("offset needs --report FILE, a library and cells");
  check_cells(args, 1);
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  checks::ReplaySetup setup;
  setup.netlist = fs::absolute(args.netlist).string();
  setup.out_dir = fs::absolute(args.out).string();
  setup.decks_dir = decks_dir(args);
  setup.workers = args.workers;
  setup.waveform = checks::driver_waveform_of(liberty::read_header(args.names.front()));
  checks::ReplayBench bench(corner_named(args.corner), setup);
  checks::OffsetSetup runs;
  runs.tcl = sta_script(args, "tristate_offset.tcl");
  runs.run_folder = (fs::absolute(args.out) / "offset" / args.corner).string();
  return checks::tristate_offset(bench, args.names.front(), cells, args.report, runs);
}

int map(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() != 2)
    usage("map needs -o FOLDER, --report FILE, a library and a design");
  checks::MapSetup setup;
  setup.map_script = sta_script(args, "map.tcl");
  setup.prove_script = sta_script(args, "map_prove.tcl");
  setup.run_folder = args.output_file;
  return checks::map_check(args.names[1], args.names[0], args.report, setup, args.compare_with);
}

int formats(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() < 3)
    usage("formats needs -o FOLDER, --report FILE, a chain description, a library and cell files");
  checks::FormatsSetup setup;
  setup.sdf_tcl = sta_script(args, "sdf_path.tcl");
  setup.read_all_tcl = sta_script(args, "read_all.tcl");
  setup.corner = args.corner;
  setup.netlist = args.netlist;
  setup.folder = args.output_file;
  std::vector<std::string> cells(args.names.begin() + 2, args.names.end());
  return checks::formats(setup, args.names[0], args.names[1], cells, args.report);
}

// The scripts, deck, records, netlist and corner that design-path and
// gate-loads share
checks::DesignPathSetup design_path_setup(const Arguments& args) {
  checks::DesignPathSetup setup;
  setup.tcl = sta_script(args, "design_path.tcl");
  setup.deck_template = (fs::path(decks_dir(args)) / "design_path.sp").string();
  setup.folder = args.output_file;
  setup.records = args.records.empty() ? (fs::absolute("build") / "cells" / args.corner).string() : args.records;
  if (!args.records.empty() && !fs::is_directory(args.records)) throw Error("--records folder " + args.records + " does not exist");
  setup.netlist = fs::absolute(args.netlist).string();
  setup.corner = args.corner;
  return setup;
}

int design_path(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() != 2)
    usage("design-path needs -o FOLDER, --report FILE, a library and a mapped netlist");
  checks::DesignPathSetup setup = design_path_setup(args);
  if (!args.slews_ns.empty()) setup.slew = args.slews_ns.front() * 1e-9;
  if (args.load_ff) setup.load = *args.load_ff * 1e-15;
  return checks::design_path(setup, args.names[0], args.names[1], args.report);
}

int gate_loads(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() < 2 || args.slews_ns.empty())
    usage("gate-loads needs -o FOLDER, --report FILE, at least one --slew, a library and at least one design");
  std::vector<double> slews;
  for (double slew : args.slews_ns) slews.push_back(slew * 1e-9);
  std::vector<std::string> designs(args.names.begin() + 1, args.names.end());
  const auto pairs = args.pairs.empty() ? std::vector<checks::UnseenLoadPair>{} : checks::read_unseen_load_pairs(args.pairs);
  return checks::gate_loads(design_path_setup(args), args.names[0], designs, slews, args.report, pairs, args.workers);
}

device::RunOptions device_options(const Arguments& args) {
  device::RunOptions options;
  options.decks_dir = decks_dir(args);
  options.out_dir = fs::absolute(args.out).string();
  options.workers = args.workers;
  return options;
}

nlohmann::json read_json(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path.string());
  try {
    return nlohmann::json::parse(in);
  } catch (const std::exception& error) {
    throw Error(path.string() + ": " + error.what());
  }
}

int devices(const Arguments& args) {
  if (args.names.empty()) usage("devices needs the cells whose device geometries are swept");
  check_cells(args);
  auto start = std::chrono::steady_clock::now();
  auto corner = device::process_corner(args.corner);
  auto options = device_options(args);
  std::vector<netlist::Cell> cells;
  for (const auto& name : args.names) cells.push_back(netlist::read_cell(args.netlist, name));

  auto result = device::sweep_corner(corner, cells, options);
  device::check_second_method(result, options);
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  fs::path folder = fs::path(args.out) / "devices";
  write_file(folder / (corner.name + ".json"), device::to_json(result).dump(2) + "\n");
  for (const auto& entry : result.devices) {
    if (!entry.reference) continue;
    std::printf("%s %s: Vt,lin %.1f mV, Vt,sat %.1f mV, SS %.2f mV/dec, n %.3f, lambda %.4f, beta %.3e A\n",
                corner.name.c_str(), entry.model.c_str(), 1000 * entry.terms.vt_lin, 1000 * entry.terms.vt_sat,
                1000 * entry.terms.swing, entry.terms.n, entry.terms.lambda, entry.terms.beta);
  }

  // The kit's statistical sections are typical only, so the spread runs with tt
  if (corner.name == "tt") {
    auto global = device::global_spread(args.samples, args.seed, options);
    auto mismatch = device::mismatch_spread(args.samples, args.seed, options);
    write_file(folder / "spread.json",
               nlohmann::json{{"global", device::to_json(global)}, {"mismatch", device::to_json(mismatch)}}.dump(2) + "\n");
    std::printf("sigma_glob %.1f mV (%d decks), sigma_mm %.1f mV (%d pairs in one deck)\n", 1000 * global.rss,
                global.samples, 1000 * mismatch.rss, mismatch.samples);
  }
  std::printf("%s: %d sessions, %d run, %.1f s\n", corner.name.c_str(), result.sessions, result.sessions_run,
              result.seconds);
  return 0;
}

int equation(const Arguments& args) {
  if (args.report.empty() || args.names.empty()) usage("equation needs --report FILE and the cells");
  check_cells(args);
  std::vector<std::string> names = args.corners.empty() ? process_names() : args.corners;
  fs::path folder = fs::path(args.out) / "devices";
  auto spread = read_json(folder / "spread.json");
  auto global = device::spread_from_json(spread.at("global"));
  auto mismatch = device::spread_from_json(spread.at("mismatch"));

  std::vector<arcs::Discovery> discoveries;
  std::vector<switchlevel::Model> models;
  for (const auto& name : args.names) {
    auto cell = netlist::read_cell(args.netlist, name);
    models.emplace_back(cell);
    discoveries.push_back(arcs::discover(models.back()));
    if (!discoveries.back().problems.empty()) throw Error(name + ": discovery has problems, so its arcs are not estimated");
  }

  std::vector<device::CornerDevices> corners;
  std::vector<device::CornerEstimates> estimates;
  std::string run = "`probearc devices` at";
  for (const auto& name : names) {
    corners.push_back(device::corner_devices_from_json(read_json(folder / (name + ".json"))));
    if (corners.back().corner.name != name) throw Error((folder / (name + ".json")).string() + " holds corner " + corners.back().corner.name);
    auto table = device::term_table(corners.back());
    device::CornerEstimates corner;
    corner.corner = name;
    corner.reference = device::reference_equation(corners.back(), global.rss, mismatch.rss, args.samples);
    for (std::size_t k = 0; k < models.size(); ++k)
      corner.cells.push_back({args.names[k], device::arc_estimates(models[k], discoveries[k], table, global.rss, mismatch.rss, args.samples)});
    estimates.push_back(corner);
    run += " " + name;
  }
  run += " with the cells " ;
  for (const auto& name : args.names) run += name + (name == args.names.back() ? "" : ", ");
  write_file(args.report, device::devices_report(corners, global, mismatch, estimates, args.samples, run));
  return 0;
}

int corners(const Arguments& args) {
  if (!args.names.empty()) usage("corners takes no cells");
  std::vector<Corner> listed;
  if (args.corners.empty()) listed = corner_table();
  else for (const auto& name : args.corners) listed.push_back(corner_named(name));
  for (const auto& corner : listed) {
    std::printf("name=%s process=%s section=%s vdd=%g temperature=%g liberty=%s kit_tables=%s vmin=%s\n", corner.name.c_str(),
                corner.process.c_str(), corner.section.c_str(), corner.vdd, corner.temperature,
                corner.liberty.empty() ? "none" : corner.liberty.c_str(), corner.kit_tables ? "yes" : "no",
                vmin_condition(corner).name.c_str());
  }
  return 0;
}

int vmin_cells(const Arguments& args) {
  if (args.names.empty()) usage("vmin needs at least one cell");
  check_cells(args);
  auto corner = vmin_condition(corner_named(args.corner));
  auto options = vmin_options(args);
  std::vector<netlist::Cell> cells;
  for (const auto& name : args.names) cells.push_back(netlist::read_cell(args.netlist, name));

  auto results = vmin::run_cells(corner, cells, options);
  std::vector<std::string> misses;
  for (const auto& result : results) {
    write_file(fs::path(args.out) / "vmin" / corner.name / (result.cell + ".json"), vmin::to_json(result).dump(1) + "\n");
    double worst = 0;
    for (const auto& arc : result.arcs) {
      if (arc.first.found()) worst = std::max(worst, arc.first.vmin());
    }
    std::printf("%s %s: %zu arcs, worst Vmin %.1f mV, %d operating points (%d run), %.1f s\n", corner.name.c_str(),
                result.cell.c_str(), result.arcs.size(), 1000 * worst, result.queries, result.queries_run, result.seconds);
    std::fflush(stdout);
    auto found = vmin::misses(result);
    misses.insert(misses.end(), found.begin(), found.end());
  }
  if (!args.report.empty()) {
    std::string run = "the cells";
    for (const auto& name : args.names) run += " " + name;
    write_file(args.report, vmin::report(corner.name, results, run + " at " + corner.name));
  }
  for (const auto& miss : misses) std::printf("miss: %s\n", miss.c_str());
  return misses.empty() ? 0 : 3;
}

int monte_carlo(const Arguments& args) {
  if (args.names.empty() || args.report.empty()) usage("monte-carlo needs --report FILE and at least one cell");
  if (args.samples < 50 || args.samples > 200) usage("monte-carlo takes 50 to 200 samples");
  check_cells(args);
  std::vector<std::string> corners = args.corners.empty() ? process_names() : args.corners;
  for (const auto& name : corners) vmin_condition(corner_named(name));   // every corner known before any run
  auto options = vmin_options(args);
  auto devices = device_options(args);
  fs::path folder = fs::path(args.out) / "devices";
  auto spread = read_json(folder / "spread.json");
  auto global = device::spread_from_json(spread.at("global"));
  auto mismatch = device::spread_from_json(spread.at("mismatch"));
  const int reference_count = 500;   // mismatch instances in one deck
  const long kReferenceSeed = 100001;   // both references, apart from every sample seed
  if (args.seed + args.samples > kReferenceSeed) usage("--seed and --samples reach the reference seeds from 100001");

  std::vector<vmin::CornerMonteCarlo> results;
  for (const auto& name : corners) {
    vmin::CornerMonteCarlo corner;
    corner.corner = vmin_condition(corner_named(name));
    const std::string process = corner.corner.process;
    // The terms of equation (1) come from the process corner's extraction at 25 C
    auto terms = device::term_table(device::corner_devices_from_json(read_json(folder / (process + ".json"))));
    // Only tt carries global variation in its samples, so only there does equation (1) take it
    corner.sigma_glob = process == "tt" ? global.rss : 0.0;
    corner.mismatch_reference = device::mismatch_spread(reference_count, kReferenceSeed, devices, corner.corner.mismatch_section);
    double mismatch_n = std::pow(corner.mismatch_reference.sigma3_n / 3, 2);
    double mismatch_p = std::pow(corner.mismatch_reference.sigma3_p / 3, 2);
    double global_n = 0, global_p = 0;
    int global_count = 0;
    if (process == "tt") {
      // Equal seeds would draw the same global values as the samples
      corner.global_reference = device::global_spread(global.samples, kReferenceSeed, devices);
      global_n = std::pow(corner.global_reference->sigma3_n / 3, 2);
      global_p = std::pow(corner.global_reference->sigma3_p / 3, 2);
      global_count = corner.global_reference->samples;
    }
    for (const auto& cell_name : args.names) {
      auto cell = netlist::read_cell(args.netlist, cell_name);
      switchlevel::Model model(cell);
      auto discovery = arcs::discover(model);
      corner.estimates.push_back(device::arc_estimates(model, discovery, terms, corner.sigma_glob, mismatch.rss, args.samples));
      corner.nominal.push_back(vmin::run_cell(corner.corner, cell, options, 0));
      auto samples = vmin::run_samples(corner.corner, cell, args.samples, args.seed, options);
      write_file(fs::path(args.out) / "vmin_mc" / corner.corner.name / (cell_name + ".json"),
                 vmin::to_json(samples).dump(1) + "\n");

      std::vector<double> n1, n2, p1, p2;
      for (const auto& sample : samples.samples) {
        n1.push_back(sample.vt_n1);
        n2.push_back(sample.vt_n2);
        p1.push_back(sample.vt_p1);
        p2.push_back(sample.vt_p2);
      }
      corner.pairs.push_back({vmin::pair_test(n1, n2, mismatch_n, reference_count, global_n, global_count),
                              vmin::pair_test(p1, p2, mismatch_p, reference_count, global_p, global_count)});
      std::printf("%s %s: %d samples, %.1f s\n", corner.corner.name.c_str(), cell_name.c_str(), args.samples, samples.seconds);
      std::fflush(stdout);
      corner.cells.push_back(std::move(samples));
    }
    results.push_back(std::move(corner));
  }

  std::string run = "seeds " + std::to_string(args.seed) + " to " + std::to_string(args.seed + args.samples - 1) + " of";
  for (const auto& name : args.names) run += " " + name;
  run += " at";
  for (const auto& name : corners) run += " " + name;
  write_file(args.report, vmin::monte_carlo_report(results, args.samples, args.seed, run));
  int misses = 0;
  for (const auto& corner : results) {
    for (const auto& miss : vmin::monte_carlo_misses(corner)) {
      std::printf("miss: %s\n", miss.c_str());
      ++misses;
    }
  }
  return misses == 0 ? 0 : 3;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Arguments args = parse(argc, argv);
    if (args.command == "corners") return corners(args);
    if (args.command == "discover") return discover(args);
    if (args.command == "prove") return prove(args);
    if (args.command == "characterise") return characterise_cells(args);
    if (args.command == "merge") return merge(args);
    if (args.command == "compare-kit") return compare_kit(args);
    if (args.command == "replay") return replay(args);
    if (args.command == "paths") return paths(args);
    if (args.command == "chain") return chain(args);
    if (args.command == "offset") return offset(args);
    if (args.command == "formats") return formats(args);
    if (args.command == "map") return map(args);
    if (args.command == "design-path") return design_path(args);
    if (args.command == "gate-loads") return gate_loads(args);
    if (args.command == "devices") return devices(args);
    if (args.command == "equation") return equation(args);
    if (args.command == "vmin") return vmin_cells(args);
    if (args.command == "monte-carlo") return monte_carlo(args);
    usage("unknown command " + args.command);
  } catch (const std::exception& error) {
    std::cerr << "probearc: " << error.what() << "\n";
    return 1;
  } catch (...) {
    std::cerr << "probearc: stopped by an exception of unknown type\n";
    return 1;
  }
}
