#include "device/devices.hpp"

#include <chrono>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "common/pdk.hpp"

namespace probearc::device {

namespace {

using Clock = std::chrono::steady_clock;

std::string number(double value) { return spice::deck_number(value); }

double seconds_since(Clock::time_point start) {
  return std::chrono::duration<double>(Clock::now() - start).count();
}

const char* model_name(netlist::Polarity polarity) {
  return polarity == netlist::Polarity::N ? "sg13_lv_nmos" : "sg13_lv_pmos";
}

std::size_t gate_points(double vdd) { return static_cast<std::size_t>(std::lround(vdd / kGateStep)) + 1; }

void require_ok(const spice::DeckResult& result) {
  for (const auto& point : result.points) {
    if (!point.ok) throw Error(point.error);
  }
}

spice::Setup setup_for(const RunOptions& options, const std::string& run, const std::vector<std::string>& sections) {
  spice::Setup setup;
  setup.run_root = options.out_dir + "/runs/devices/" + run;
  if (options.cache) setup.cache_dir = options.out_dir + "/cache";
  setup.workers = options.workers;
  for (const auto& section : sections) setup.folder_files[section + ".lib"] = spice::library_section(kit_mos_library(), section);
  return setup;
}

// SPREAD DECKS
spice::Deck spread_deck(const std::string& template_text, const std::string& template_label, const Corner& corner,
                        const std::string& section, long seed, int pairs, double vds, double step, const std::string& name) {
  spice::Deck deck;
  deck.name = name;
  spice::Point point;
  point.tag = "spread";
  point.expected["gate_last"] = corner.vdd;

  ThresholdLines lines = threshold_lines(pairs, vds, point.tag);
  point.results = lines.results;
  deck.points.push_back(point);
  deck.text = spice::render(template_text,
                            {{"vds", number(vds)},
                             {"section", section},
                             {"corner", corner.name},
                             {"seed", std::to_string(seed)},
                             {"models", section + ".lib"},
                             {"temperature", number(corner.temperature)},
                             {"devices", lines.devices},
                             {"tag", "spread"},
                             {"vdd", number(corner.vdd)},
                             {"gate_step", number(step)},
                             {"measures", lines.measures}},
                            template_label);
  return deck;
}

void summarise(Spread& spread, const std::vector<double>& n, const std::vector<double>& p) {
  auto stats = [](const std::vector<double>& values, double& mean, double& sigma3) {
    if (values.size() < 2) throw Error("a spread needs at least two samples");
    double sum = 0;
    for (double value : values) {
      if (!std::isfinite(value)) throw Error("a threshold sample is not finite");
      sum += value;
    }
    mean = sum / values.size();
    double squares = 0;
    for (double value : values) squares += (value - mean) * (value - mean);
    sigma3 = 3.0 * std::sqrt(squares / (values.size() - 1));
  };
  spread.vt_n = n;
  spread.vt_p = p;
  stats(n, spread.mean_n, spread.sigma3_n);
  stats(p, spread.mean_p, spread.sigma3_p);
  spread.rss = std::hypot(spread.sigma3_n, spread.sigma3_p);
}

}  // namespace

// PROCESS CORNERS
Corner process_corner(const std::string& name) {
  for (const auto& known : process_names()) {
    if (name == known) return corner_named(name);
  }
  throw Error("unknown process corner '" + name + "' (tt, ff, ss, fs or sf)");
}

// SWEEPS
std::vector<std::string> sweep_results(std::size_t points) {
  std::vector<std::string> names;
  for (std::size_t k = 0; k < points; ++k) names.push_back("id_" + std::to_string(k));
  return names;
}

Sweep sweep_from_values(const std::map<std::string, double>& values, std::size_t points, double step,
                        const std::string& label) {
  Sweep sweep;
  sweep.step = step;
  for (std::size_t k = 0; k < points; ++k) {
    auto found = values.find("id_" + std::to_string(k));
    if (found == values.end()) throw Error(label + ": no current id_" + std::to_string(k) + " in the sweep");
    sweep.current.push_back(found->second);
  }
  check_sweep(sweep, label);
  return sweep;
}

CornerDevices sweep_corner(const Corner& corner, const std::vector<netlist::Cell>& cells, const RunOptions& options) {
  auto start = Clock::now();
  CornerDevices result;
  result.corner = corner;

  // GEOMETRIES
  std::map<DeviceKey, Extracted> found;
  for (auto polarity : {netlist::Polarity::N, netlist::Polarity::P}) {
    DeviceKey key = key_of(polarity, kReference.w, kReference.l, kReference.ng);
    Extracted& entry = found[key];
    entry.polarity = polarity;
    entry.model = model_name(polarity);
    entry.geometry = kReference;
    entry.reference = true;
  }
  for (const auto& cell : cells) {
    for (const auto& device : cell.devices) {
      if (device.model != model_name(device.polarity))
        throw Error(cell.name + ": device " + device.name + " is a " + device.model + ", not sg13_lv_nmos or sg13_lv_pmos");
      DeviceKey key = key_of(device);
      Extracted& entry = found[key];
      entry.polarity = device.polarity;
      entry.model = device.model;
      entry.geometry = {key.w_nm * 1e-9, key.l_nm * 1e-9, key.ng};
      if (entry.cells.empty() || entry.cells.back() != cell.name) entry.cells.push_back(cell.name);
    }
  }

  // ONE SESSION PER MODEL
  std::string sweep_template = spice::read_template(options.decks_dir + "/device_sweep.sp");
  std::string point_template = spice::read_template(options.decks_dir + "/device_sweep_point.ctl");
  std::size_t points = gate_points(corner.vdd);
  std::vector<spice::Deck> decks;
  std::vector<std::vector<DeviceKey>> members;
  for (auto polarity : {netlist::Polarity::N, netlist::Polarity::P}) {
    double sign = polarity == netlist::Polarity::N ? 1.0 : -1.0;
    spice::Deck deck;
    deck.name = std::string(model_name(polarity)) + "_" + corner.name;
    std::string text;
    std::vector<DeviceKey> keys;
    int index = 0;
    for (const auto& [key, entry] : found) {
      if (key.polarity != polarity) continue;
      keys.push_back(key);
      for (double vds : {kLinearVds, corner.vdd}) {
        spice::Point point;
        point.tag = "g" + std::to_string(index) + (vds == kLinearVds ? "_lin" : "_sat");
        point.results = sweep_results(points);
        point.results.push_back("isoff");
        point.expected = {{"vds", sign * vds}, {"gate_first", 0.0}, {"gate_last", sign * corner.vdd},
                          {"points", static_cast<double>(points)}};
        text += spice::render(point_template,
                              {{"tag", point.tag},
                               {"w", number(entry.geometry.w)},
                               {"l", number(entry.geometry.l)},
                               {"ng", std::to_string(entry.geometry.ng)},
                               {"vds", number(sign * vds)},
                               {"gate_stop", number(sign * corner.vdd)},
                               {"gate_step", number(sign * kGateStep)},
                               // nFET current enters the drain, leaving VD's positive terminal
                               {"sign", polarity == netlist::Polarity::N ? "-1" : "1"}},
                              options.decks_dir + "/device_sweep_point.ctl");
        deck.points.push_back(point);
      }
      ++index;
    }
    deck.text = spice::render(sweep_template,
                              {{"model", model_name(polarity)},
                               {"corner", corner.name},
                               {"models", corner.section + ".lib"},
                               {"temperature", number(corner.temperature)},
                               {"points", text}},
                              options.decks_dir + "/device_sweep.sp");
    decks.push_back(std::move(deck));
    members.push_back(keys);
  }

  spice::Runner runner(setup_for(options, corner.name, {corner.section}));
  auto outcomes = runner.run_all(decks);

  // EXTRACTION
  for (std::size_t d = 0; d < outcomes.size(); ++d) {
    require_ok(outcomes[d]);
    ++result.sessions;
    if (!outcomes[d].from_cache) ++result.sessions_run;
    for (std::size_t g = 0; g < members[d].size(); ++g) {
      Extracted entry = found.at(members[d][g]);
      std::string label = entry.model + " w=" + six_digits(entry.geometry.w) + " l=" + six_digits(entry.geometry.l) +
                          " ng=" + std::to_string(entry.geometry.ng) + " at " + corner.name;
      const auto& linear_values = outcomes[d].points.at(2 * g).values;
      const auto& saturated_values = outcomes[d].points.at(2 * g + 1).values;
      Sweep linear = sweep_from_values(linear_values, points, kGateStep, label + ", |Vds| 50 mV");
      Sweep saturated = sweep_from_values(saturated_values, points, kGateStep, label + ", |Vds| VDD");
      entry.terms = extract(linear, saturated, entry.geometry, kLinearVds, corner.vdd, saturated_values.at("isoff"), label);

      // PLAYBACK
      for (const auto* sweep : {&saturated, &linear}) {
        bool at_vdd = sweep == &saturated;
        double threshold = at_vdd ? entry.terms.vt_sat : entry.terms.vt_lin;
        long index = std::lround((threshold - kPlaybackBelow - sweep->start) / sweep->step);
        if (index < 0 || index >= static_cast<long>(sweep->current.size()))
          throw Error(label + ": playback point " + six_digits(threshold - kPlaybackBelow) + " V is outside the sweep");
        Playback playback;
        playback.vds = at_vdd ? corner.vdd : kLinearVds;
        playback.vgs = sweep->gate(index);
        playback.simulated = sweep->current[index];
        const Terms& t = entry.terms;
        playback.predicted = equation_2(t.beta, playback.vgs, playback.vds, t.lambda, t.n, false);
        playback.printed = equation_2(t.beta, playback.vgs, playback.vds, t.lambda, t.n, true);
        entry.playback.push_back(playback);
      }
      if (entry.reference)
        entry.fitted_swing = fitted_swing(linear, entry.terms.vt_lin - kFitFrom, entry.terms.vt_lin - kFitTo, label);
      result.devices.push_back(entry);
    }
  }
  result.seconds = seconds_since(start);
  return result;
}

TermTable term_table(const CornerDevices& devices) {
  TermTable table;
  for (const auto& entry : devices.devices) {
    table[key_of(entry.polarity, entry.geometry.w, entry.geometry.l, entry.geometry.ng)] = entry.terms;
  }
  return table;
}

// SPREAD
ThresholdLines threshold_lines(int pairs, double vds, const std::string& tag) {
  double target = kThresholdCurrent * kReference.w / kReference.l;
  ThresholdLines lines;
  for (int k = 1; k <= pairs; ++k) {
    std::string index = std::to_string(k);
    lines.devices += "VDN" + index + " dn" + index + " 0 " + number(vds) + "\n";
    lines.devices += "XN" + index + " dn" + index + " gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n";
    lines.devices += "VDP" + index + " dp" + index + " 0 " + number(-vds) + "\n";
    lines.devices += "XP" + index + " dp" + index + " gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1\n";
    // The nFET's drain current leaves its source's positive terminal
    lines.measures += "meas dc vt_n" + index + " when i(VDN" + index + ")=" + number(-target) + "\n";
    lines.measures += "meas dc vt_p" + index + " when i(VDP" + index + ")=" + number(target) + "\n";
    lines.measures += "echo probearc " + tag + " vt_n" + index + " = $&vt_n" + index + "\n";
    lines.measures += "echo probearc " + tag + " vt_p" + index + " = $&vt_p" + index + "\n";
    lines.results.push_back("vt_n" + index);
    lines.results.push_back("vt_p" + index);
  }
  return lines;
}

Spread global_spread(int samples, long first_seed, const RunOptions& options) {
  if (samples < 2) throw Error("a spread needs at least two samples, not " + std::to_string(samples));
  auto start = Clock::now();
  Corner corner = process_corner("tt");
  std::string label = options.decks_dir + "/device_spread.sp";
  std::string text = spice::read_template(label);
  std::vector<spice::Deck> decks;
  for (int k = 0; k < samples; ++k) {
    long seed = first_seed + k;
    decks.push_back(spread_deck(text, label, corner, "mos_tt_stat", seed, 1, corner.vdd, kGateStep,
                                "global_seed" + std::to_string(seed)));
  }
  spice::Runner runner(setup_for(options, "global", {"mos_tt_stat"}));
  auto outcomes = runner.run_all(decks);

  Spread spread;
  spread.section = "mos_tt_stat";
  spread.first_seed = first_seed;
  spread.samples = samples;
  std::vector<double> n, p;
  for (std::size_t k = 0; k < outcomes.size(); ++k) {
    require_ok(outcomes[k]);
    n.push_back(outcomes[k].points[0].values.at("vt_n1"));
    p.push_back(outcomes[k].points[0].values.at("vt_p1"));
    spread.keys.push_back(spice::cache_key(runner.setup(), decks[k], runner.spiceinit_text()));
  }
  summarise(spread, n, p);
  spread.seconds = seconds_since(start);
  return spread;
}

Spread mismatch_spread(int samples, long seed, const RunOptions& options, const std::string& section) {
  if (samples < 2) throw Error("a spread needs at least two samples, not " + std::to_string(samples));
  auto start = Clock::now();
  // mos_ss_mismatch belongs to ss
  std::size_t end = section.find('_', 4);
  if (section.compare(0, 4, "mos_") != 0 || end == std::string::npos)
    throw Error("mismatch section '" + section + "' is not mos_CORNER_mismatch");
  Corner corner = process_corner(section.substr(4, end - 4));
  std::string label = options.decks_dir + "/device_spread.sp";
  spice::Deck deck = spread_deck(spice::read_template(label), label, corner, section, seed, samples, corner.vdd, kGateStep,
                                 section + "_seed" + std::to_string(seed) + "_" + std::to_string(samples));
  spice::Runner runner(setup_for(options, section, {section}));
  auto outcome = runner.run(deck);
  require_ok(outcome);

  Spread spread;
  spread.section = section;
  spread.first_seed = seed;
  spread.samples = samples;
  std::vector<double> n, p;
  for (int k = 1; k <= samples; ++k) {
    n.push_back(outcome.points[0].values.at("vt_n" + std::to_string(k)));
    p.push_back(outcome.points[0].values.at("vt_p" + std::to_string(k)));
  }
  spread.keys.push_back(spice::cache_key(runner.setup(), deck, runner.spiceinit_text()));
  summarise(spread, n, p);
  spread.seconds = seconds_since(start);
  return spread;
}

std::pair<double, double> measured_thresholds(const Corner& corner, double vds, const RunOptions& options) {
  std::string label = options.decks_dir + "/device_spread.sp";
  // A finer step than the sweep's, so the two methods do not share a grid
  spice::Deck deck = spread_deck(spice::read_template(label), label, corner, corner.section, 1, 1, vds, kGateStep / 10,
                                 "check_" + corner.name + "_" + (vds == kLinearVds ? "lin" : "sat"));
  spice::Runner runner(setup_for(options, "check_" + corner.name, {corner.section}));
  auto outcome = runner.run(deck);
  require_ok(outcome);
  return {outcome.points[0].values.at("vt_n1"), outcome.points[0].values.at("vt_p1")};
}

void check_second_method(CornerDevices& devices, const RunOptions& options) {
  devices.second_method.clear();
  auto linear = measured_thresholds(devices.corner, kLinearVds, options);
  auto saturated = measured_thresholds(devices.corner, devices.corner.vdd, options);
  for (const auto& entry : devices.devices) {
    if (!entry.reference) continue;
    bool n = entry.polarity == netlist::Polarity::N;
    std::string name = entry.model + " at " + devices.corner.name;
    devices.second_method.push_back({name + " Vt,lin", entry.terms.vt_lin, n ? linear.first : linear.second,
                                     kThresholdAgreement, false});
    devices.second_method.push_back({name + " Vt,sat", entry.terms.vt_sat, n ? saturated.first : saturated.second,
                                     kThresholdAgreement, false});
    devices.second_method.push_back({name + " SS", entry.terms.swing, entry.fitted_swing, kSwingAgreement, true});
  }
  if (devices.second_method.size() != 6) throw Error("the second method needs both reference devices at " + devices.corner.name);
  for (const auto& c : devices.second_method) {
    if (c.share) agree_share(c.extracted, c.second, c.tolerance, c.what);
    else agree(c.extracted, c.second, c.tolerance, c.what);
  }
}

void agree(double extracted, double second, double tolerance, const std::string& label) {
  if (!std::isfinite(extracted) || !std::isfinite(second) || !(std::fabs(extracted - second) <= tolerance))
    throw Error(label + ": extracted " + six_digits(extracted) + " against " + six_digits(second) +
                " by the second method, more than " + six_digits(tolerance) + " apart");
}

void agree_share(double extracted, double second, double share, const std::string& label) {
  if (!std::isfinite(second) || second == 0) throw Error(label + ": second method gave " + six_digits(second));
  agree(extracted, second, share * std::fabs(second), label);
}

// JSON
namespace {

nlohmann::json terms_json(const Terms& t) {
  return {{"target_current", t.target_current}, {"vt_lin", t.vt_lin}, {"vt_sat", t.vt_sat}, {"swing", t.swing},
          {"swing_gate", t.swing_gate},         {"n", t.n},           {"lambda", t.lambda}, {"h", t.h},
          {"ioff", t.ioff},                     {"beta", t.beta}};
}

Terms terms_from(const nlohmann::json& j) {
  Terms t;
  t.target_current = j.at("target_current");
  t.vt_lin = j.at("vt_lin");
  t.vt_sat = j.at("vt_sat");
  t.swing = j.at("swing");
  t.swing_gate = j.at("swing_gate");
  t.n = j.at("n");
  t.lambda = j.at("lambda");
  t.h = j.at("h");
  t.ioff = j.at("ioff");
  t.beta = j.at("beta");
  return t;
}

}  // namespace

nlohmann::json to_json(const CornerDevices& devices) {
  nlohmann::json list = nlohmann::json::array();
  for (const auto& entry : devices.devices) {
    nlohmann::json playback = nlohmann::json::array();
    for (const auto& p : entry.playback)
      playback.push_back({{"vds", p.vds}, {"vgs", p.vgs}, {"simulated", p.simulated}, {"predicted", p.predicted},
                          {"printed", p.printed}});
    list.push_back({{"polarity", entry.polarity == netlist::Polarity::N ? "n" : "p"},
                    {"model", entry.model},
                    {"w", entry.geometry.w},
                    {"l", entry.geometry.l},
                    {"ng", entry.geometry.ng},
                    {"reference", entry.reference},
                    {"cells", entry.cells},
                    {"terms", terms_json(entry.terms)},
                    {"playback", playback},
                    {"fitted_swing", entry.fitted_swing}});
  }
  nlohmann::json second = nlohmann::json::array();
  for (const auto& c : devices.second_method)
    second.push_back({{"what", c.what}, {"extracted", c.extracted}, {"second", c.second}, {"tolerance", c.tolerance},
                      {"share", c.share}});
  return {{"corner", devices.corner.name}, {"vdd", devices.corner.vdd}, {"temperature", devices.corner.temperature},
          {"second_method", second},
          {"sessions", devices.sessions},  {"sessions_run", devices.sessions_run}, {"seconds", devices.seconds},
          {"devices", list}};
}

CornerDevices corner_devices_from_json(const nlohmann::json& json) {
  CornerDevices devices;
  devices.corner = process_corner(json.at("corner").get<std::string>());
  devices.corner.vdd = json.at("vdd");
  devices.corner.temperature = json.at("temperature");
  devices.sessions = json.at("sessions");
  devices.sessions_run = json.at("sessions_run");
  devices.seconds = json.at("seconds");
  for (const auto& c : json.at("second_method"))
    devices.second_method.push_back({c.at("what"), c.at("extracted"), c.at("second"), c.at("tolerance"), c.at("share")});
  for (const auto& j : json.at("devices")) {
    Extracted entry;
    std::string polarity = j.at("polarity");
    if (polarity != "n" && polarity != "p") throw Error("device polarity '" + polarity + "' is neither n nor p");
    entry.polarity = polarity == "n" ? netlist::Polarity::N : netlist::Polarity::P;
    entry.model = j.at("model");
    entry.geometry = {j.at("w"), j.at("l"), j.at("ng")};
    entry.reference = j.at("reference");
    entry.cells = j.at("cells").get<std::vector<std::string>>();
    entry.terms = terms_from(j.at("terms"));
    for (const auto& p : j.at("playback"))
      entry.playback.push_back({p.at("vds"), p.at("vgs"), p.at("simulated"), p.at("predicted"), p.at("printed")});
    entry.fitted_swing = j.at("fitted_swing");
    devices.devices.push_back(entry);
  }
  return devices;
}

nlohmann::json to_json(const Spread& spread) {
  return {{"section", spread.section}, {"first_seed", spread.first_seed}, {"samples", spread.samples},
          {"mean_n", spread.mean_n},   {"mean_p", spread.mean_p},         {"sigma3_n", spread.sigma3_n},
          {"sigma3_p", spread.sigma3_p}, {"rss", spread.rss},             {"keys", spread.keys},
          {"seconds", spread.seconds}};
}

Spread spread_from_json(const nlohmann::json& json) {
  Spread spread;
  spread.section = json.at("section");
  spread.first_seed = json.at("first_seed");
  spread.samples = json.at("samples");
  spread.mean_n = json.at("mean_n");
  spread.mean_p = json.at("mean_p");
  spread.sigma3_n = json.at("sigma3_n");
  spread.sigma3_p = json.at("sigma3_p");
  spread.rss = json.at("rss");
  spread.keys = json.at("keys").get<std::vector<std::string>>();
  spread.seconds = json.at("seconds");
  return spread;
}

}  // namespace probearc::device
