#include "vmin/monte_carlo.hpp"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <exception>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

#include "arcs/discovery.hpp"
#include "common/error.hpp"
#include "common/pdk.hpp"
#include "common/text.hpp"
#include "switchlevel/model.hpp"
#include "vmin/judgements.hpp"
#include "vmin/worst_sample.hpp"

namespace probearc::vmin {

using nlohmann::json;

namespace {

std::string number(double value) { return spice::deck_number(value); }

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

double variance(const std::vector<double>& values) {
  if (values.size() < 2) throw Error("a variance needs two values");
  double mean = 0;
  for (double value : values) {
    if (!std::isfinite(value)) throw Error("a sample value is not finite");
    mean += value;
  }
  mean /= values.size();
  double squares = 0;
  for (double value : values) squares += (value - mean) * (value - mean);
  return squares / (values.size() - 1);
}

}  // namespace

// VARIATION
std::string derive_global_and_mismatch(const std::string& stat_section, const std::string& label) {
  std::string text;
  int plain = 0, stat = 0;
  for (const auto& line : split_lines(stat_section)) {
    auto words = split_words(line);
    bool include = words.size() == 2 && lower(words[0]) == ".include";
    if (include && words[1] == "sg13g2_moslv_stat.lib") ++stat;
    if (include && words[1] == "sg13g2_moslv_mod.lib") {
      ++plain;
      text += "  .include sg13g2_moslv_mismatch.lib\n  .include sg13g2_moslv_mod_mismatch.lib\n";
      continue;
    }
    text += line + "\n";
  }
  if (stat != 1 || plain != 1)
    throw Error(label + ": expected one include of sg13g2_moslv_stat.lib and one of sg13g2_moslv_mod.lib, found " +
                std::to_string(stat) + " and " + std::to_string(plain));
  return text;
}

Variation corner_variation(const Corner& corner) {
  Variation variation;
  if (corner.process == "tt") {
    variation.section = "mos_tt_stat";
    variation.file = "mos_tt_stat_mismatch.lib";
    variation.text = derive_global_and_mismatch(spice::library_section(kit_mos_library(), "mos_tt_stat"), "mos_tt_stat");
    variation.carries = "global variation (mos_tt_stat) and mismatch (the kit's mismatch model files) together";
    variation.global = true;
  } else {
    variation.section = corner.mismatch_section;
    variation.file = corner.mismatch_section + ".lib";
    variation.text = spice::library_section(kit_mos_library(), corner.mismatch_section);
    variation.carries = "mismatch (" + corner.mismatch_section + ") on the " + corner.process + " corner, which is the global shift";
  }
  return variation;
}

// SAMPLES
CellSamples run_samples(const Corner& corner, const netlist::Cell& cell, int count, long first_seed,
                        const Options& options) {
  if (count < 1) throw Error("Monte Carlo needs at least one sample");
  auto start = std::chrono::steady_clock::now();
  switchlevel::Model model(cell);
  arcs::Discovery discovery = arcs::discover(model);
  CellPlan plan = plan_cell(model, discovery, cell);

  CellSamples result;
  result.cell = cell.name;
  result.corner = corner.name;
  result.variation = corner_variation(corner);
  for (const auto& arc : plan.arcs)
    result.arcs.push_back({arc.arc.related_pin, arc.arc.output, arc.arc.timing_type, arc.arc.when});

  spice::Setup setup;
  setup.run_root = options.out_dir + "/runs/vmin_mc/" + corner.name;
  if (options.cache) setup.cache_dir = options.out_dir + "/cache";
  setup.workers = options.workers;
  setup.folder_files[result.variation.file] = result.variation.text;
  spice::Runner runner(setup);

  std::string label = options.decks_dir + "/vmin_sample.sp";
  std::string deck_template = spice::read_template(label);
  auto pairs = device::threshold_lines(2, corner.vdd, "pair");
  // An interactive dc takes the source name in lower case
  std::string pair_commands = "dc vg 0 " + number(corner.vdd) + " " + number(device::kGateStep) + "\n" + pairs.measures +
                              "destroy all\n";

  // One sample a task; a worker runs its own session in its own folder
  result.samples.resize(count);
  std::atomic<int> next{0};
  std::exception_ptr failure;
  std::mutex guard;
  auto work = [&](int worker) {
    while (true) {
      int index = next++;
      if (index >= count) return;
      try {
        auto begun = std::chrono::steady_clock::now();
        SampleResult sample;
        sample.seed = first_seed + index;
        spice::Deck deck;
        deck.name = "sample_" + cell.name + "_" + corner.name + "_" + std::to_string(sample.seed);
        deck.text = spice::render(deck_template,
                                  {{"cell", cell.name},
                                   {"corner", corner.name},
                                   {"seed", std::to_string(sample.seed)},
                                   {"section", result.variation.section},
                                   {"models", result.variation.file},
                                   {"netlist", options.netlist},
                                   {"temperature", number(corner.temperature)},
                                   {"vdd", number(corner.vdd)},
                                   {"probes", probe_lines(plan)},
                                   {"pairs", pairs.devices}},
                                  label);
        deck.reads = {options.netlist};
        Judgements judgements(runner, deck, plan, options.cache, worker);
        sample.key = judgements.key();

        auto thresholds = judgements.named("pairs", pair_commands, "pair", pairs.results);
        sample.vt_n1 = thresholds.at("vt_n1");
        sample.vt_n2 = thresholds.at("vt_n2");
        sample.vt_p1 = thresholds.at("vt_p1");
        sample.vt_p2 = thresholds.at("vt_p2");

        for (const auto& arc : plan.arcs) {
          Judge judge = [&](double vdd) { return arc_passes(plan, arc, vdd, judgements); };
          try {
            sample.arcs.push_back(bisect(judge, kLowest, corner.vdd));
          } catch (const std::exception& error) {
            Search failed;
            failed.problem = std::string("the judge could not run: ") + error.what();
            sample.arcs.push_back(failed);
          }
        }
        judgements.save();
        sample.queries = judgements.queries();
        sample.queries_run = judgements.run();
        sample.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
        result.samples[index] = std::move(sample);
      } catch (...) {
        std::lock_guard<std::mutex> lock(guard);
        if (!failure) failure = std::current_exception();
        return;
      }
    }
  };
  int threads_count = std::min(options.workers, count);
  std::vector<std::thread> threads;
  for (int worker = 0; worker < threads_count; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();
  if (failure) std::rethrow_exception(failure);
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

ArcSpread arc_spread(const CellSamples& samples, std::size_t arc) {
  ArcSpread spread;
  std::vector<double> values;
  std::vector<long> seeds;
  for (const auto& sample : samples.samples) {
    const Search& search = sample.arcs.at(arc);
    if (!search.found()) {
      spread.problems.push_back("seed " + std::to_string(sample.seed) + ": " + search.problem);
      continue;
    }
    values.push_back(search.vmin());
    seeds.push_back(sample.seed);
  }
  spread.found = static_cast<int>(values.size());
  if (values.empty()) return spread;
  std::size_t worst = worst_sample(values);
  spread.maximum = values[worst];
  spread.worst_seed = seeds[worst];
  double sum = 0;
  for (double value : values) sum += value;
  spread.mean = sum / values.size();
  spread.sigma = values.size() > 1 ? std::sqrt(variance(values)) : 0.0;
  return spread;
}

// PAIR TEST
double chi_square_quantile(double probability, int degrees) {
  if (!(probability > 0 && probability < 1) || degrees < 1) throw Error("chi-square quantile needs 0 < p < 1 and k >= 1");
  // Normal quantile by Acklam's rational approximation
  static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                             1.383577518672690e+02,  -3.066479806614716e+01, 2.506628277459239e+00};
  static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                             6.680131188771972e+01,  -1.328068155288572e+01};
  static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                             -2.549732539343734e+00, 4.374664141464968e+00,  2.938163982698783e+00};
  static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00, 3.754408661907416e+00};
  double p = probability, z;
  if (p < 0.02425) {
    double q = std::sqrt(-2 * std::log(p));
    z = (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) / ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1);
  } else if (p > 1 - 0.02425) {
    double q = std::sqrt(-2 * std::log(1 - p));
    z = -(((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) / ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1);
  } else {
    double q = p - 0.5, r = q * q;
    z = (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q /
        (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1);
  }
  double k = degrees, h = 2.0 / (9.0 * k);
  double cube = 1 - h + z * std::sqrt(h);
  return k * cube * cube * cube;
}

PairTest pair_test(const std::vector<double>& first, const std::vector<double>& second, double mismatch_variance,
                   int mismatch_count, double global_variance, int global_count) {
  if (first.size() != second.size() || first.size() < 3) throw Error("pair test needs two equal lists of three samples or more");
  if (!(mismatch_variance > 0) || mismatch_count < 3) throw Error("pair test needs a positive mismatch variance of 3 samples or more");
  if (global_count < 0) throw Error("pair test needs a global sample count of 0 or more");
  if (global_count > 0 && (!(global_variance > 0) || global_count < 3))
    throw Error("pair test needs a positive global variance of 3 samples or more");

  std::vector<double> difference, mean;
  for (std::size_t k = 0; k < first.size(); ++k) {
    difference.push_back(first[k] - second[k]);
    mean.push_back(0.5 * (first[k] + second[k]));
  }
  const double lower = 0.005, upper = 0.995;
  auto band = [&](int count, double& low, double& high) {
    int degrees = count - 1;
    low = chi_square_quantile(lower, degrees) / degrees;
    high = chi_square_quantile(upper, degrees) / degrees;
  };
  double sample_low, sample_high, mismatch_low, mismatch_high;
  band(static_cast<int>(first.size()), sample_low, sample_high);
  band(mismatch_count, mismatch_low, mismatch_high);

  PairTest test;
  test.difference.ratio = variance(difference) / (2 * mismatch_variance);
  test.difference.low = sample_low / mismatch_high;
  test.difference.high = sample_high / mismatch_low;

  double reference_low = mismatch_low, reference_high = mismatch_high;
  if (global_count > 0) {
    double global_low, global_high;
    band(global_count, global_low, global_high);
    reference_low = std::min(reference_low, global_low);
    reference_high = std::max(reference_high, global_high);
  }
  test.mean.ratio = variance(mean) / ((global_count > 0 ? global_variance : 0.0) + mismatch_variance / 2);
  test.mean.low = sample_low / reference_high;
  test.mean.high = sample_high / reference_low;
  return test;
}

// JSON
json to_json(const CellSamples& samples) {
  json arcs = json::array();
  for (const auto& arc : samples.arcs)
    arcs.push_back({{"related_pin", arc.related_pin}, {"output", arc.output}, {"timing_type", arc.timing_type},
                    {"when", arc.when}});
  json list = json::array();
  for (const auto& sample : samples.samples) {
    json searches = json::array();
    for (const auto& search : sample.arcs)
      searches.push_back({{"low", search.low}, {"high", search.high}, {"problem", search.problem},
                          {"steps", search.steps.size()}});
    list.push_back({{"seed", sample.seed}, {"vt", {sample.vt_n1, sample.vt_n2, sample.vt_p1, sample.vt_p2}},
                    {"arcs", searches}, {"key", sample.key}, {"queries", sample.queries},
                    {"queries_run", sample.queries_run}, {"seconds", sample.seconds}});
  }
  return {{"cell", samples.cell},
          {"corner", samples.corner},
          {"section", samples.variation.section},
          {"carries", samples.variation.carries},
          {"global", samples.variation.global},
          {"arcs", arcs},
          {"samples", list},
          {"seconds", samples.seconds}};
}

CellSamples cell_samples_from_json(const json& j) {
  CellSamples samples;
  samples.cell = j.at("cell");
  samples.corner = j.at("corner");
  samples.variation.section = j.at("section");
  samples.variation.carries = j.at("carries");
  samples.variation.global = j.at("global");
  for (const auto& a : j.at("arcs")) samples.arcs.push_back({a.at("related_pin"), a.at("output"), a.at("timing_type"), a.at("when")});
  for (const auto& s : j.at("samples")) {
    SampleResult sample;
    sample.seed = s.at("seed");
    const auto& vt = s.at("vt");
    sample.vt_n1 = vt.at(0);
    sample.vt_n2 = vt.at(1);
    sample.vt_p1 = vt.at(2);
    sample.vt_p2 = vt.at(3);
    for (const auto& a : s.at("arcs")) {
      Search search;
      search.low = a.at("low");
      search.high = a.at("high");
      search.problem = a.at("problem");
      sample.arcs.push_back(search);
    }
    sample.key = s.at("key");
    sample.queries = s.at("queries");
    sample.queries_run = s.at("queries_run");
    sample.seconds = s.at("seconds");
    samples.samples.push_back(sample);
  }
  samples.seconds = j.at("seconds");
  return samples;
}

}  // namespace probearc::vmin
