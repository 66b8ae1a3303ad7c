#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/pdk.hpp"
#include "characterise/deck_text.hpp"

namespace probearc::characterise {

namespace {

std::string number(double value) { return spice::deck_number(value); }

std::string net(const std::string& port) {
  if (port == "VDD") return "vdd";
  if (port == "VSS") return "vss";
  return port;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// A disabled output draws less than this share of its enabled current
constexpr double kDisabledShare = 0.1;

bool window_too_short(const std::string& error) {
  return error.find("out of interval") != std::string::npos || error.find("not settled") != std::string::npos;
}

}  // namespace

namespace detail {

std::string port_list(const std::vector<std::string>& ports) {
  std::string text;
  for (const auto& port : ports) text += (text.empty() ? "" : " ") + net(port);
  return text;
}

SideText side_text(const std::map<std::string, bool>& side, double vdd, const std::string& tag, Analysis analysis) {
  const std::string first = analysis == Analysis::transient ? "[0]" : "";
  SideText text;
  for (const auto& [pin, level] : side) {
    std::string parameter = "v_" + pin;
    text.params += ".param " + parameter + "=0\n";
    text.sources += "VSIDE_" + pin + " " + pin + " 0 {" + parameter + "}\n";
    text.alters += "alterparam " + parameter + " = " + number(level ? vdd : 0.0) + "\n";
    text.echoes += "let echo_" + parameter + " = v(" + pin + ")" + first + "\n";
    text.prints += "echo probearc " + tag + " echo_" + parameter + " = $&echo_" + parameter + "\n";
  }
  return text;
}

bool settled(double level, double rail, double vdd) {
  constexpr double kPrintedVolts = 1e-6;
  return std::fabs(level - rail) <= 0.1 * vdd + kPrintedVolts;
}

}  // namespace detail

using detail::port_list;
using detail::side_text;
using detail::SideText;

// CORNERS

std::string kit_root() {
  return pdk_root() + "/ihp-sg13g2";
}

std::string shipped_liberty_path(const Corner& corner) {
  if (corner.liberty.empty())
    throw Error("corner " + corner.name + " has no Liberty of the kit to take a header from; the Liberty corners are " +
                name_list(liberty_corner_names()));
  return kit_root() + "/libs.ref/sg13g2_stdcell/lib/" + corner.liberty;
}

void check_corner_header(const liberty::Header& header, const Corner& corner, const std::string& label) {
  if (std::fabs(header.nom_voltage - corner.vdd) > 1e-9 || std::fabs(header.nom_temperature - corner.temperature) > 1e-9) {
    std::ostringstream text;
    text << label << " is at " << header.nom_voltage << " V and " << header.nom_temperature << " C, not at " << corner.name
         << "'s " << corner.vdd << " V and " << corner.temperature << " C";
    throw Error(text.str());
  }
}

std::string kit_lef_path() { return kit_root() + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }

double lef_area(const std::string& lef_path, const std::string& cell) {
  std::ifstream in(lef_path);
  if (!in) throw Error("cannot read LEF " + lef_path);
  std::string line;
  bool inside = false;
  int number_of_line = 0;
  while (std::getline(in, line)) {
    ++number_of_line;
    std::istringstream words(line);
    std::string first, second;
    words >> first >> second;
    if (first == "MACRO") inside = second == cell;
    if (inside && first == "SIZE") {
      std::string by;
      double width = 0, height = 0;
      std::istringstream size(line);
      size >> first >> width >> by >> height;
      if (by != "BY" || !(width > 0) || !(height > 0)) throw Error(lef_path, number_of_line, "unreadable SIZE of " + cell);
      return width * height;
    }
  }
  throw Error(lef_path, 0, "no MACRO " + cell + " with a SIZE");
}

Thresholds thresholds_from(const liberty::Header& header) {
  Thresholds t;
  t.input_rise = header.input_threshold_pct_rise / 100;
  t.input_fall = header.input_threshold_pct_fall / 100;
  t.output_rise = header.output_threshold_pct_rise / 100;
  t.output_fall = header.output_threshold_pct_fall / 100;
  t.slew_lower_rise = header.slew_lower_threshold_pct_rise / 100;
  t.slew_upper_rise = header.slew_upper_threshold_pct_rise / 100;
  t.slew_lower_fall = header.slew_lower_threshold_pct_fall / 100;
  t.slew_upper_fall = header.slew_upper_threshold_pct_fall / 100;
  t.derate = header.slew_derate_from_library;
  if (!(t.derate > 0)) throw Error("slew_derate_from_library must be positive");
  if (std::fabs((t.slew_upper_rise - t.slew_lower_rise) - (t.slew_upper_fall - t.slew_lower_fall)) > 1e-9)
    throw Error("rise and fall slew thresholds span different ranges, which one input ramp cannot serve");
  return t;
}

double edge_value(const Edges& edges, int table) {
  switch (table) {
    case 0: return edges.cell_rise;
    case 1: return edges.cell_fall;
    case 2: return edges.rise_transition;
    case 3: return edges.fall_transition;
  }
  throw Error("no table " + std::to_string(table));
}

const char* table_name(int table) {
  static const char* names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  if (table < 0 || table > 3) throw Error("no table " + std::to_string(table));
  return names[table];
}

// CHARACTERISER

Characteriser::Characteriser(const Corner& corner, const Options& options)
    : corner_(corner), options_(options), header_(liberty::read_header(shipped_liberty_path(corner))),
      thresholds_(thresholds_from(header_)), models_(corner.section + ".lib"),
      runner_([&] {
        spice::Setup setup;
        setup.run_root = options.out_dir + "/runs/" + corner.name;
        setup.cache_dir = options.out_dir + "/cache";
        setup.workers = options.workers;
        // One section copied beside the deck loads in a fifth of the time of
        // the whole corner file, with the same results.
        setup.folder_files[corner.section + ".lib"] =
            spice::library_section(kit_root() + "/libs.tech/ngspice/models/cornerMOSlv.lib", corner.section);
        return setup;
      }()) {
  if (options_.points_per_deck < 1)
    throw Error("a session needs at least one point, not " + std::to_string(options_.points_per_deck));
  check_corner_header(header_, corner, "the shipped header of " + corner.liberty);
  arc_template_ = read_text(options_.decks_dir + "/arc.sp");
  arc_point_template_ = read_text(options_.decks_dir + "/arc_point.ctl");
  cap_template_ = read_text(options_.decks_dir + "/capacitance.sp");
  cap_point_template_ = read_text(options_.decks_dir + "/capacitance_point.ctl");
  function_template_ = read_text(options_.decks_dir + "/function.sp");
  function_point_template_ = read_text(options_.decks_dir + "/function_point.ctl");
  disable_template_ = read_text(options_.decks_dir + "/disable.sp");
  disable_point_template_ = read_text(options_.decks_dir + "/disable_point.ctl");

  // One edge serves both directions, so the falling thresholds must mirror the rising ones
  const Thresholds& t = thresholds_;
  if (std::fabs(t.slew_lower_rise + t.slew_upper_fall - 1) > 1e-9 || std::fabs(t.slew_upper_rise + t.slew_lower_fall - 1) > 1e-9)
    throw Error("the falling slew thresholds do not mirror the rising ones, which one driver waveform cannot serve");
  waveform_ = spice::read_driver_waveform(options_.decks_dir + "/driver_waveform.txt", t.slew_lower_rise, t.slew_upper_rise);
}

std::vector<std::optional<Edges>> Characteriser::measure(const std::string& cell_name, const std::vector<std::string>& ports,
                                                         const std::string& related, const std::string& output,
                                                         const std::vector<Stimulus>& stimuli,
                                                         std::vector<std::string>* errors) {
  const Thresholds& t = thresholds_;
  const double vdd = corner_.vdd;
  const double t0 = 20e-12;

  // One job per requested output edge
  struct Job {
    std::size_t stimulus;
    bool output_rises;
    double window_scale = 1;
  };
  std::vector<Job> jobs;
  const std::string type = stimuli.empty() ? "combinational" : stimuli.front().timing_type;
  const bool disable = type == "three_state_disable";
  const bool enable = type == "three_state_enable";
  if (!disable && !enable && type != "combinational") throw Error("unknown timing_type " + type);
  for (std::size_t k = 0; k < stimuli.size(); ++k) {
    if (stimuli[k].timing_type != type) throw Error("one measurement of " + cell_name + " mixes " + type + " and " + stimuli[k].timing_type);
    if (!stimuli[k].rise && !stimuli[k].fall) throw Error("a stimulus of " + cell_name + " asks for no output edge");
    if (stimuli[k].rise) jobs.push_back({k, true});
    if (stimuli[k].fall) jobs.push_back({k, false});
  }
  std::vector<std::optional<Edges>> results(stimuli.size());
  std::vector<Edges> edges(stimuli.size());
  std::vector<int> edges_done(stimuli.size(), 0);
  std::vector<std::string> failures(stimuli.size());
  std::vector<std::size_t> pending(jobs.size());
  for (std::size_t j = 0; j < jobs.size(); ++j) pending[j] = j;

  // Window retries: an edge that did not settle or whose crossing fell past
  // the stop time is run again with four times the window, twice at most.
  for (int attempt = 0; attempt < 3 && !pending.empty(); ++attempt) {
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::size_t>> members;
    for (std::size_t start = 0; start < pending.size(); start += options_.points_per_deck) {
      std::size_t end = std::min(pending.size(), start + static_cast<std::size_t>(options_.points_per_deck));
      spice::Deck deck;
      deck.name = cell_name + "." + related + "." + output + "." + std::to_string(++deck_serial_);
      std::string points;
      SideText declared = side_text(stimuli[jobs[pending[start]].stimulus].side, vdd, "");
      std::vector<std::size_t> group;
      for (std::size_t p = start; p < end; ++p) {
        const Job& job = jobs[pending[p]];
        const Stimulus& s = stimuli[job.stimulus];
        std::string tag = "p" + std::to_string(job.stimulus) + (job.output_rises ? "r" : "f");
        SideText side = side_text(s.side, vdd, tag);
        bool input_rises = job.output_rises == s.rises_with_input;
        double ramp = s.slew * t.derate / (t.slew_upper_rise - t.slew_lower_rise);
        double tstop = t0 + ramp * waveform_.duration() + s.window * job.window_scale;
        double input_start = input_rises ? 0.0 : vdd;
        double input_lower = (input_rises ? t.slew_lower_rise : t.slew_lower_fall) * vdd;
        double input_upper = (input_rises ? t.slew_upper_rise : t.slew_upper_fall) * vdd;
        double output_lower = (job.output_rises ? t.slew_lower_rise : t.slew_lower_fall) * vdd;
        double output_upper = (job.output_rises ? t.slew_upper_rise : t.slew_upper_fall) * vdd;
        std::map<std::string, std::string> fields{
            {"tag", tag},
            {"ramp", number(ramp)},
            {"v_from", number(input_start)},
            {"v_to", number(vdd - input_start)},
            {"side_alters", side.alters},
            {"related", related},
            {"output", output},
            {"tstep", number(s.max_step)},
            {"tstop", number(tstop)},
            {"tmax", number(s.max_step)},
            {"input_mid", number((input_rises ? t.input_rise : t.input_fall) * vdd)},
            {"input_edge", input_rises ? "rise" : "fall"},
            {"input_slew_from", number(input_rises ? input_lower : input_upper)},
            {"input_slew_to", number(input_rises ? input_upper : input_lower)},
            {"side_echoes", side.echoes},
            {"side_prints", side.prints},
        };
        spice::Point point;
        point.tag = tag;
        point.expected["slew"] = s.slew * t.derate;
        point.expected["vdd"] = vdd;
        point.expected["input_start"] = input_start;
        for (const auto& [pin, level] : s.side) point.expected["v_" + pin] = level ? vdd : 0.0;
        if (disable) {
          // Shares of the enabled output current, each at its first crossing
          const double lower = job.output_rises ? t.slew_lower_rise : t.slew_lower_fall;
          const double upper = job.output_rises ? t.slew_upper_rise : t.slew_upper_fall;
          fields["stop_share"] = number(kDisabledShare);
          fields["upper_share"] = number(upper);
          fields["lower_share"] = number(lower);
          points += spice::render(disable_point_template_, fields, options_.decks_dir + "/disable_point.ctl");
          point.results = {"delay", "transition", "current_enabled", "share_end"};
          point.expected["hold"] = 0.5 * vdd;
        } else {
          fields["load"] = number(s.load);
          fields["t_start"] = number(t0);
          // A hundredth of a ramp past the edge's last point, because a stop
          // time on that breakpoint left ngspice with a time step too small
          fields["t_ramp_end"] = number(t0 + ramp * (waveform_.duration() + 0.01));
          // Past the last slew threshold by half its distance to the rail
          fields["stop_condition"] = job.output_rises ? "> " + number(vdd - 0.5 * (vdd - output_upper))
                                                      : "< " + number(0.5 * output_lower);
          fields["output_mid"] = number((job.output_rises ? t.output_rise : t.output_fall) * vdd);
          fields["output_edge"] = job.output_rises ? "rise" : "fall";
          fields["transition_from"] = number(job.output_rises ? output_lower : output_upper);
          fields["transition_to"] = number(job.output_rises ? output_upper : output_lower);
          // A disabled output is held at the other rail until the transient starts
          fields["hold_alter"] = enable ? "alterparam v_hold = " + number(job.output_rises ? 0.0 : vdd) + "\n" : "";
          points += spice::render(arc_point_template_, fields, options_.decks_dir + "/arc_point.ctl");
          point.results = {"delay", "transition", "level_start", "level_end"};
          point.expected["load"] = s.load;
        }
        deck.points.push_back(point);
        group.push_back(pending[p]);
      }
      std::map<std::string, std::string> fields{
          {"cell", cell_name},         {"related", related},
          {"output", output},          {"corner", corner_.name},
          {"models", models_},         {"netlist", options_.netlist},
          {"temperature", number(corner_.temperature)}, {"vdd", number(vdd)},
          {"side_params", declared.params}, {"side_sources", declared.sources},
          {"ports", port_list(ports)}, {"points", points},
          {"input_pwl", spice::pwl_expression(waveform_, "t0", "ramp", "v_from", "v_to")},
      };
      if (disable) {
        deck.text = spice::render(disable_template_, fields, options_.decks_dir + "/disable.sp");
      } else {
        fields["hold"] = enable ? ".param v_hold=0\n.ic v(" + output + ")={v_hold}\n" : "";
        deck.text = spice::render(arc_template_, fields, options_.decks_dir + "/arc.sp");
      }
      deck.reads = {options_.netlist};
      decks.push_back(std::move(deck));
      members.push_back(group);
    }

    auto outcomes = runner_.run_all(decks);
    std::vector<std::size_t> retry;
    for (std::size_t d = 0; d < outcomes.size(); ++d) {
      for (std::size_t p = 0; p < members[d].size(); ++p) {
        std::size_t j = members[d][p];
        const Job& job = jobs[j];
        const auto& point = outcomes[d].points.at(p);
        if (!outcomes[d].from_cache) ++transients_;
        if (!point.ok) {
          if (failures[job.stimulus].empty() || window_too_short(point.error)) failures[job.stimulus] = point.error;
          if (window_too_short(point.error)) retry.push_back(j);
          continue;
        }
        std::string edge = job.output_rises ? "rising" : "falling";
        if (disable) {
          // A driver that was pulling low draws current from the hold source
          double enabled = point.values.at("current_enabled"), share = point.values.at("share_end");
          if (!(std::fabs(enabled) > 0) || (enabled < 0) != job.output_rises) {
            failures[job.stimulus] = "output of " + cell_name + " draws " + number(enabled) + " A at mid-rail before the " +
                                     std::string(job.output_rises ? "0 to Z" : "1 to Z") + " edge, which is not a driver pulling " +
                                     (job.output_rises ? "low" : "high") + ", in " + outcomes[d].log_path;
            continue;
          }
          if (!(std::fabs(share) < kDisabledShare)) {
            failures[job.stimulus] = "output current of " + cell_name + " not settled below " + number(100 * kDisabledShare) +
                                     "% of its enabled value (" + number(100 * share) + "%) at the end of its disable edge in " +
                                     outcomes[d].log_path;
            retry.push_back(j);
            continue;
          }
        } else {
          double start = point.values.at("level_start"), end = point.values.at("level_end");
          double start_rail = job.output_rises ? 0.0 : vdd;
          double end_rail = vdd - start_rail;
          // A driven output sits within microvolts of its rail at DC, and a
          // disabled ebufn_2 floats at 1.08 V, inside 10% of VDD
          if (std::fabs(start - start_rail) > 0.02 * vdd) {
            failures[job.stimulus] = "output of " + cell_name + " starts at " + number(start) + " V, not at the rail that its " +
                                     edge + " edge needs, in " + outcomes[d].log_path;
            continue;
          }
          if (!detail::settled(end, end_rail, vdd)) {
            failures[job.stimulus] = "output of " + cell_name + " not settled within 10% of its rail (" + number(end) +
                                     " V) at the end of its " + edge + " edge in " + outcomes[d].log_path;
            retry.push_back(j);
            continue;
          }
        }
        Edges& e = edges[job.stimulus];
        double transition = point.values.at("transition") / t.derate;
        if (job.output_rises) {
          e.cell_rise = point.values.at("delay");
          e.rise_transition = transition;
        } else {
          e.cell_fall = point.values.at("delay");
          e.fall_transition = transition;
        }
        ++edges_done[job.stimulus];
      }
    }
    for (std::size_t j : retry) jobs[j].window_scale *= 4;
    pending = retry;
  }

  for (std::size_t k = 0; k < stimuli.size(); ++k) {
    int wanted = (stimuli[k].rise ? 1 : 0) + (stimuli[k].fall ? 1 : 0);
    if (edges_done[k] == wanted) {
      results[k] = edges[k];
      failures[k].clear();
    }
  }
  if (errors) {
    for (std::size_t k = 0; k < stimuli.size(); ++k)
      if (!results[k]) errors->push_back(failures[k].empty() ? "no result" : failures[k]);
  }
  return results;
}

std::pair<double, double> Characteriser::input_capacitance(const std::string& cell_name, const std::vector<std::string>& ports,
                                                           const std::string& pin, const std::vector<std::string>& outputs,
                                                           const std::vector<std::map<std::string, bool>>& states,
                                                           ChargeWindow window) {
  if (states.empty()) throw Error("no side state to measure the capacitance of " + cell_name + "/" + pin);
  const Thresholds& t = thresholds_;
  const double vdd = corner_.vdd;
  const double slew = header_.slew_index.at(1) * header_.time_unit_seconds;
  const double ramp = slew * t.derate / (t.slew_upper_rise - t.slew_lower_rise);
  const double t0 = 20e-12, settle = 3e-9;
  const double t1 = t0 + ramp * waveform_.duration() + settle;
  const double tstop = t1 + ramp * waveform_.duration() + settle;
  const double load = header_.load_index.front() * header_.capacitance_unit_farads;

  std::string loads;
  for (const auto& output : outputs) loads += "CLOAD_" + output + " " + output + " 0 " + number(load) + "\n";

  spice::Deck deck;
  deck.name = cell_name + "." + pin + ".capacitance." + std::to_string(++deck_serial_);
  std::string points;
  SideText declared = side_text(states.front(), vdd, "");
  for (std::size_t k = 0; k < states.size(); ++k) {
    std::string tag = "c" + std::to_string(k);
    SideText side = side_text(states[k], vdd, tag);
    std::map<std::string, std::string> fields{
        {"tag", tag},
        {"ramp", number(ramp)},
        {"t1", number(t1)},
        {"side_alters", side.alters},
        {"tstep", number(2e-12)},
        {"tstop", number(tstop)},
        {"tmax", number(std::max(ramp / 50, 0.5e-12))},
        {"t_rise_from", number(t0)},
        {"t_rise_to", number(t1)},
        {"t_fall_from", number(t1)},
        {"t_fall_to", number(tstop)},
        {"t_rise_threshold", number(t0 + waveform_.time_at(t.output_rise) * ramp)},
        {"t_fall_threshold", number(t1 + waveform_.time_at(1 - t.output_fall) * ramp)},
        {"pin", pin},
        {"input_slew_from", number(t.slew_lower_rise * vdd)},
        {"input_slew_to", number(t.slew_upper_rise * vdd)},
        {"side_echoes", side.echoes},
        {"side_prints", side.prints},
    };
    points += spice::render(cap_point_template_, fields, options_.decks_dir + "/capacitance_point.ctl");
    spice::Point point;
    point.tag = tag;
    point.results = {"charge_rise", "charge_fall", "charge_rise_threshold", "charge_fall_threshold"};
    point.expected["slew"] = slew * t.derate;
    point.expected["vdd"] = vdd;
    for (const auto& [side_pin, level] : states[k]) point.expected["v_" + side_pin] = level ? vdd : 0.0;
    deck.points.push_back(point);
  }
  std::map<std::string, std::string> fields{
      {"cell", cell_name},          {"pin", pin},
      {"corner", corner_.name},     {"models", models_},
      {"netlist", options_.netlist}, {"temperature", number(corner_.temperature)},
      {"vdd", number(vdd)},         {"side_params", declared.params},
      {"side_sources", declared.sources}, {"loads", loads},
      {"ports", port_list(ports)},  {"points", points},
      {"rise_edge", spice::pwl_expression(waveform_, "t0", "ramp", "0", "vdd")},
      {"fall_edge", spice::pwl_expression(waveform_, "t1", "ramp", "vdd", "0")},
  };
  deck.text = spice::render(cap_template_, fields, options_.decks_dir + "/capacitance.sp");
  deck.reads = {options_.netlist};

  auto outcome = runner_.run(deck);
  double rise = 0, fall = 0;
  for (const auto& point : outcome.points) {
    if (!outcome.from_cache) ++transients_;
    if (!point.ok) throw Error("capacitance of " + cell_name + "/" + pin + " failed: " + point.error);
    // The source delivers charge into the pin while it rises, which ngspice reports as negative current.
    const double rise_swing = -point.values.at("charge_rise") / vdd;
    const double fall_swing = point.values.at("charge_fall") / vdd;
    if (window == ChargeWindow::swing) {
      rise += rise_swing;
      fall += fall_swing;
    } else {
      // The rising edge reaches its threshold after output_rise of the swing,
      // and the falling edge after 1 - output_fall of it
      const double rise_threshold = -point.values.at("charge_rise_threshold") / (t.output_rise * vdd);
      const double fall_threshold = point.values.at("charge_fall_threshold") / ((1 - t.output_fall) * vdd);
      rise += kThresholdWeight * rise_threshold + (1 - kThresholdWeight) * rise_swing;
      fall += kThresholdWeight * fall_threshold + (1 - kThresholdWeight) * fall_swing;
    }
  }
  rise /= outcome.points.size();
  fall /= outcome.points.size();
  if (!(rise > 0) || !(fall > 0)) throw Error("capacitance of " + cell_name + "/" + pin + " is not positive");
  return {rise, fall};
}

}  // namespace probearc::characterise
