#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "characterise/characterise.hpp"
#include "common/error.hpp"

namespace probearc::characterise {

namespace {

double midpoint(double a, double b) { return 0.5 * (a + b); }

// Load intervals are split at their geometric mean, because delay and
// transition bend most at the smallest loads. An enable arc of ebufn_2 at
// 2.5 ns slew went from -189 ps at 1 fF to 17 ps at 8 fF and 164 ps at 16 fF.
double load_midpoint(double a, double b) { return a > 0 ? std::sqrt(a * b) : midpoint(a, b); }

// Share of the way from a to b at which load_midpoint lies
double load_weight(double a, double b) { return (load_midpoint(a, b) - a) / (b - a); }

// Runs the sampler on points not simulated yet and keeps every value; all
// points must carry the same number of tables.
void take_samples(RefineResult& result, std::size_t& tables, const Sampler& sample,
                  const std::vector<std::pair<double, double>>& needed) {
  if (needed.empty()) return;
  auto values = sample(needed);
  if (values.size() != needed.size()) throw Error("the sampler returned the wrong number of points");
  for (std::size_t k = 0; k < needed.size(); ++k) {
    if (tables == 0) tables = values[k].size();
    if (values[k].size() != tables || tables == 0) throw Error("the sampler returned a ragged or empty point");
    for (double v : values[k])
      if (!std::isfinite(v)) throw Error("the sampler returned a value that is not a number");
    result.samples[needed[k]] = values[k];
  }
}

// Miss as a fraction of the bound, so 1 is exactly on the limit.
double miss(double interpolated, double simulated, const RefineLimits& limits) {
  double bound = std::max(limits.relative * std::fabs(simulated), limits.absolute);
  return std::fabs(interpolated - simulated) / bound;
}

// A cell whose centre misses, with the largest miss of its own edge
// midpoints along each axis
struct MissedCell {
  std::size_t slew, load;
  double along_slew, along_load;
};

// Splits one interval of every missed cell that no split crosses yet. A
// cell accepts either axis whose edge midpoints miss at least half as much
// as the other's, because a split only cuts its own axis's share of the
// centre miss. The interval shared by most open cells goes first, then the
// larger edge miss, and a full axis last. Splitting the worse side of every
// cell instead filled sg13g2_inv_1's load axis at 12 points while the
// interval from 1 to 6 fF still missed.
void cover(const std::vector<MissedCell>& missed, std::vector<bool>& split_slew, std::vector<bool>& split_load,
           std::size_t max_points) {
  auto has_room = [&](const std::vector<bool>& split) {
    return split.size() + 1 + static_cast<std::size_t>(std::count(split.begin(), split.end(), true)) < max_points;
  };
  auto slew_helps = [](const MissedCell* cell) { return cell->along_slew >= 0.5 * cell->along_load; };
  auto load_helps = [](const MissedCell* cell) { return cell->along_load >= 0.5 * cell->along_slew; };
  std::vector<const MissedCell*> open;
  for (const auto& cell : missed)
    if (!split_slew[cell.slew] && !split_load[cell.load]) open.push_back(&cell);

  while (!open.empty()) {
    std::map<std::size_t, std::pair<int, double>> by_slew, by_load;   // cells and largest edge miss per interval
    for (const auto* cell : open) {
      if (slew_helps(cell)) {
        auto& s = by_slew[cell->slew];
        s.first += 1;
        s.second = std::max(s.second, cell->along_slew);
      }
      if (load_helps(cell)) {
        auto& l = by_load[cell->load];
        l.first += 1;
        l.second = std::max(l.second, cell->along_load);
      }
    }
    bool slew_room = has_room(split_slew), load_room = has_room(split_load);
    std::tuple<bool, int, double> best{false, -1, -1.0};
    bool pick_slew = true;
    std::size_t pick = 0;
    for (const auto& [index, score] : by_slew) {
      std::tuple<bool, int, double> candidate{slew_room, score.first, score.second};
      if (candidate > best) best = candidate, pick = index, pick_slew = true;
    }
    for (const auto& [index, score] : by_load) {
      std::tuple<bool, int, double> candidate{load_room, score.first, score.second};
      if (candidate > best) best = candidate, pick = index, pick_slew = false;
    }
    (pick_slew ? split_slew : split_load)[pick] = true;
    open.erase(std::remove_if(open.begin(), open.end(),
                              [&](const MissedCell* cell) { return split_slew[cell->slew] || split_load[cell->load]; }),
               open.end());
  }
}

}  // namespace

std::vector<double> split_axis(const std::vector<double>& axis, const std::vector<bool>& split, bool geometric) {
  if (split.size() + 1 != axis.size()) throw Error("split flags do not match the axis");
  std::vector<double> result;
  for (std::size_t i = 0; i < axis.size(); ++i) {
    result.push_back(axis[i]);
    if (i < split.size() && split[i])
      result.push_back(geometric ? load_midpoint(axis[i], axis[i + 1]) : midpoint(axis[i], axis[i + 1]));
  }
  return result;
}

Grid starting_grid(const std::vector<double>& slew_index, double min_load, double max_load) {
  if (slew_index.size() < 2) throw Error("the delay template has fewer than two slew points");
  if (!(max_load > min_load)) throw Error("max_capacitance is not above the smallest load");

  // Every other template slew, ends kept
  Grid grid;
  for (std::size_t i = 0; i < slew_index.size(); i += 2) grid.slew.push_back(slew_index[i]);
  if (grid.slew.back() != slew_index.back()) grid.slew.push_back(slew_index.back());

  // Loads spaced like the shipped template: 0.13 and 0.36 of the range
  grid.load = {min_load, min_load + 0.13 * (max_load - min_load), min_load + 0.36 * (max_load - min_load), max_load};
  return grid;
}

RefineResult refine(const Grid& start, const Sampler& sample, const RefineLimits& limits, const Progress& progress) {
  if (start.slew.size() < 2 || start.load.size() < 2) throw Error("a starting grid needs two points an axis");
  RefineResult result;
  result.grid = start;
  std::size_t tables = 0;

  auto value = [&](double s, double c, std::size_t t) { return result.samples.at({s, c})[t]; };

  for (int pass = 1; pass <= limits.max_passes; ++pass) {
    result.passes = pass;
    if (progress) progress(pass, result.grid);
    const auto& slews = result.grid.slew;
    const auto& loads = result.grid.load;

    // SIMULATE GRID, CENTRES AND EDGE MIDPOINTS
    std::vector<std::pair<double, double>> needed;
    std::set<std::pair<double, double>> queued;
    auto want = [&](double s, double c) {
      if (result.samples.count({s, c}) || queued.count({s, c})) return;
      queued.insert({s, c});
      needed.push_back({s, c});
    };
    for (std::size_t i = 0; i < slews.size(); ++i)
      for (std::size_t j = 0; j < loads.size(); ++j) {
        want(slews[i], loads[j]);
        if (i + 1 < slews.size()) want(midpoint(slews[i], slews[i + 1]), loads[j]);
        if (j + 1 < loads.size()) want(slews[i], load_midpoint(loads[j], loads[j + 1]));
        if (i + 1 < slews.size() && j + 1 < loads.size())
          want(midpoint(slews[i], slews[i + 1]), load_midpoint(loads[j], loads[j + 1]));
      }
    take_samples(result, tables, sample, needed);

    // CHECK INTERPOLATION
    std::vector<bool> split_slew(slews.size() - 1, false), split_load(loads.size() - 1, false);
    std::vector<double> slew_worst(slews.size() - 1, 0), load_worst(loads.size() - 1, 0);
    std::vector<std::vector<double>> slew_row(slews.size() - 1, std::vector<double>(loads.size(), 0));      // [slew interval][load]
    std::vector<std::vector<double>> load_column(loads.size() - 1, std::vector<double>(slews.size(), 0));   // [load interval][slew]
    double worst = 0;
    std::string worst_where;
    auto note = [&](double error, double s, double c, std::size_t t) {
      if (error > worst) {
        worst = error;
        std::ostringstream where;
        where << "table " << t << " at slew " << s << " s, load " << c << " F";
        worst_where = where.str();
      }
    };

    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j < loads.size(); ++j) {
        double s = midpoint(slews[i], slews[i + 1]);
        for (std::size_t t = 0; t < tables; ++t) {
          double e = miss(0.5 * (value(slews[i], loads[j], t) + value(slews[i + 1], loads[j], t)), value(s, loads[j], t), limits);
          slew_worst[i] = std::max(slew_worst[i], e);
          slew_row[i][j] = std::max(slew_row[i][j], e);
          note(e, s, loads[j], t);
        }
      }
    for (std::size_t j = 0; j + 1 < loads.size(); ++j)
      for (std::size_t i = 0; i < slews.size(); ++i) {
        double c = load_midpoint(loads[j], loads[j + 1]);
        double w = load_weight(loads[j], loads[j + 1]);
        for (std::size_t t = 0; t < tables; ++t) {
          double e = miss((1 - w) * value(slews[i], loads[j], t) + w * value(slews[i], loads[j + 1], t), value(slews[i], c, t), limits);
          load_worst[j] = std::max(load_worst[j], e);
          load_column[j][i] = std::max(load_column[j][i], e);
          note(e, slews[i], c, t);
        }
      }
    for (std::size_t i = 0; i < split_slew.size(); ++i) split_slew[i] = slew_worst[i] > 1;
    for (std::size_t j = 0; j < split_load.size(); ++j) split_load[j] = load_worst[j] > 1;

    // Missed centres
    std::vector<MissedCell> missed;
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
        double s = midpoint(slews[i], slews[i + 1]);
        double c = load_midpoint(loads[j], loads[j + 1]);
        double w = load_weight(loads[j], loads[j + 1]);
        double centre_worst = 0;
        for (std::size_t t = 0; t < tables; ++t) {
          double interpolated = 0.5 * ((1 - w) * (value(slews[i], loads[j], t) + value(slews[i + 1], loads[j], t)) +
                                       w * (value(slews[i], loads[j + 1], t) + value(slews[i + 1], loads[j + 1], t)));
          double e = miss(interpolated, value(s, c, t), limits);
          centre_worst = std::max(centre_worst, e);
          note(e, s, c, t);
        }
        if (centre_worst > 1)
          missed.push_back({i, j, std::max(slew_row[i][j], slew_row[i][j + 1]), std::max(load_column[j][i], load_column[j][i + 1])});
      }
    cover(missed, split_slew, split_load, limits.max_points);

    result.worst_error = worst;
    result.worst_where = worst_where;
    bool any = std::any_of(split_slew.begin(), split_slew.end(), [](bool b) { return b; }) ||
               std::any_of(split_load.begin(), split_load.end(), [](bool b) { return b; });
    if (!any) {
      result.converged = true;
      return result;
    }

    Grid next{split_axis(slews, split_slew), split_axis(loads, split_load, true)};
    if (next.slew.size() > limits.max_points || next.load.size() > limits.max_points) return result;
    result.grid = next;
  }
  return result;
}

RefineResult refine_centres(const Grid& start, const Sampler& sample, const RefineLimits& limits,
                            const Progress& progress) {
  if (start.slew.size() < 2 || start.load.size() < 2) throw Error("a starting grid needs two points an axis");
  RefineResult result;
  result.grid = start;
  std::size_t tables = 0;

  auto run = [&](const std::vector<std::pair<double, double>>& points) {
    std::vector<std::pair<double, double>> needed;
    for (const auto& point : points)
      if (!result.samples.count(point) && std::find(needed.begin(), needed.end(), point) == needed.end()) needed.push_back(point);
    take_samples(result, tables, sample, needed);
  };
  // Largest miss over every table of the midpoint or centre m against the
  // interpolation of the given corners, each with its weight
  auto worst_miss = [&](std::initializer_list<std::pair<std::pair<double, double>, double>> corners, std::pair<double, double> m) {
    double worst = 0;
    const auto& at_m = result.samples.at(m);
    for (std::size_t t = 0; t < tables; ++t) {
      double interpolated = 0;
      for (const auto& [corner, weight] : corners) interpolated += weight * result.samples.at(corner)[t];
      worst = std::max(worst, miss(interpolated, at_m[t], limits));
    }
    return worst;
  };

  for (int pass = 1; pass <= limits.max_passes; ++pass) {
    result.passes = pass;
    if (progress) progress(pass, result.grid);
    const auto& slews = result.grid.slew;
    const auto& loads = result.grid.load;

    // GRID POINTS AND CENTRES
    std::vector<std::pair<double, double>> points;
    for (double s : slews)
      for (double c : loads) points.push_back({s, c});
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j)
        points.push_back({midpoint(slews[i], slews[i + 1]), load_midpoint(loads[j], loads[j + 1])});
    run(points);

    std::vector<std::pair<std::size_t, std::size_t>> missed;
    double worst = 0;
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
        std::pair<double, double> centre{midpoint(slews[i], slews[i + 1]), load_midpoint(loads[j], loads[j + 1])};
        double w = load_weight(loads[j], loads[j + 1]);
        double e = worst_miss({{{slews[i], loads[j]}, 0.5 * (1 - w)}, {{slews[i + 1], loads[j]}, 0.5 * (1 - w)},
                               {{slews[i], loads[j + 1]}, 0.5 * w}, {{slews[i + 1], loads[j + 1]}, 0.5 * w}}, centre);
        if (e > worst) {
          worst = e;
          std::ostringstream where;
          where << "centre at slew " << centre.first << " s, load " << centre.second << " F";
          result.worst_where = where.str();
        }
        if (e > 1) missed.push_back({i, j});
      }
    result.worst_error = worst;
    if (missed.empty()) {
      result.converged = true;
      return result;
    }

    // EDGE MIDPOINTS OF MISSED CELLS
    std::vector<std::pair<double, double>> midpoints;
    for (const auto& [i, j] : missed) {
      double s = midpoint(slews[i], slews[i + 1]), c = load_midpoint(loads[j], loads[j + 1]);
      midpoints.insert(midpoints.end(), {{s, loads[j]}, {s, loads[j + 1]}, {slews[i], c}, {slews[i + 1], c}});
    }
    run(midpoints);
    std::vector<MissedCell> cells;
    for (const auto& [i, j] : missed) {
      double s = midpoint(slews[i], slews[i + 1]), c = load_midpoint(loads[j], loads[j + 1]);
      double w = load_weight(loads[j], loads[j + 1]);
      double along_slew = std::max(worst_miss({{{slews[i], loads[j]}, 0.5}, {{slews[i + 1], loads[j]}, 0.5}}, {s, loads[j]}),
                                   worst_miss({{{slews[i], loads[j + 1]}, 0.5}, {{slews[i + 1], loads[j + 1]}, 0.5}}, {s, loads[j + 1]}));
      double along_load = std::max(worst_miss({{{slews[i], loads[j]}, 1 - w}, {{slews[i], loads[j + 1]}, w}}, {slews[i], c}),
                                   worst_miss({{{slews[i + 1], loads[j]}, 1 - w}, {{slews[i + 1], loads[j + 1]}, w}}, {slews[i + 1], c}));
      cells.push_back({i, j, along_slew, along_load});
    }
    std::vector<bool> split_slew(slews.size() - 1, false), split_load(loads.size() - 1, false);
    cover(cells, split_slew, split_load, limits.max_points);

    Grid next{split_axis(slews, split_slew), split_axis(loads, split_load, true)};
    if (next.slew.size() > limits.max_points || next.load.size() > limits.max_points) return result;
    result.grid = next;
  }
  return result;
}

std::vector<std::size_t> slowest_states(const std::vector<std::vector<double>>& delays, const ScreenLimits& limits) {
  if (delays.empty()) throw Error("screening has no state");
  std::size_t points = delays.front().size();
  if (points == 0) throw Error("screening has no point");
  for (const auto& row : delays) {
    if (row.size() != points) throw Error("screening states have different point counts");
    for (double d : row)
      if (!std::isfinite(d)) throw Error("screening holds a value that is not a number");
  }

  // Slowest on the sum over the screening points
  std::size_t chosen = 0;
  double best = -1;
  for (std::size_t s = 0; s < delays.size(); ++s) {
    double sum = 0;
    for (double d : delays[s]) sum += d;
    if (sum > best) {
      best = sum;
      chosen = s;
    }
  }

  std::vector<std::size_t> picked{chosen};
  for (std::size_t s = 0; s < delays.size(); ++s) {
    if (s == chosen) continue;
    for (std::size_t p = 0; p < points; ++p) {
      double margin = std::max(limits.relative * delays[chosen][p], limits.absolute);
      if (delays[s][p] - delays[chosen][p] > margin) {
        picked.push_back(s);
        break;
      }
    }
  }
  return picked;
}

Edges worst_edges(const std::vector<Edges>& rise_states, const std::vector<Edges>& fall_states) {
  if (rise_states.empty() || fall_states.empty()) throw Error("a table needs at least one state for each output edge");
  Edges worst{-1, -1, -1, -1};
  for (const Edges& e : rise_states) {
    if (!std::isfinite(e.cell_rise) || !std::isfinite(e.rise_transition)) throw Error("a measured rise is not a number");
    worst.cell_rise = std::max(worst.cell_rise, e.cell_rise);
    worst.rise_transition = std::max(worst.rise_transition, e.rise_transition);
  }
  for (const Edges& e : fall_states) {
    if (!std::isfinite(e.cell_fall) || !std::isfinite(e.fall_transition)) throw Error("a measured fall is not a number");
    worst.cell_fall = std::max(worst.cell_fall, e.cell_fall);
    worst.fall_transition = std::max(worst.fall_transition, e.fall_transition);
  }
  return worst;
}

}  // namespace probearc::characterise
