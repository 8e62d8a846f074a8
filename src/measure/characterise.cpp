#include "measure/characterise.h"

#include "liberty/kit.h"
#include "liberty/table.h"
#include "measure/capacitance.h"
#include "measure/delay.h"
#include "measure/history.h"
#include "netlist/netlist.h"
#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <iostream>
#include <optional>
#include <set>
#include <stdexcept>

namespace ebbage::measure {

namespace {

constexpr double ns = 1e-9;
constexpr double pf = 1e-12;

std::string key_of(const std::string& prefix, double x1, double x2, double unit2) {
    return fmt::format("{}/{:.6g}/{:.6g}", prefix, x1 / ns, x2 / unit2);
}

class Stage {
public:
    Stage(std::string name, spice::Runner& runner, nlohmann::json& report, std::ostream& progress,
          const std::string& cell)
        : name_(std::move(name)), runner_(runner), report_(report), start_(runner.stats()),
          clock_(std::chrono::steady_clock::now()), progress_(progress, name_ + " " + cell) {
        runner_.set_progress(&progress_);
    }
    ~Stage() {
        runner_.set_progress(nullptr);
        const auto& now = runner_.stats();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - clock_).count();
        int transients = now.transients - start_.transients;
        int loads = now.loads - start_.loads;
        double loading = now.load_seconds - start_.load_seconds;
        double core = loading + now.batch_seconds - start_.batch_seconds;
        double share = core > 0 ? loading / core : 0.0;
        report_["stages"][name_] = {{"transients", transients},
                                    {"cached_points", now.cached_points - start_.cached_points},
                                    {"sessions", now.sessions - start_.sessions},
                                    {"loads", loads},
                                    {"load_seconds", loading},
                                    {"core_seconds", core},
                                    {"load_share", share},
                                    {"seconds", seconds}};
        std::cout << fmt::format("stage {:<12} {:>6} transients {:>3} loads, {:7.1f} of {:8.1f} core-s loading "
                                 "({:4.1f} %), {:8.1f} s",
                                 name_, transients, loads, loading, core, 100 * share, seconds)
                  << std::endl;
    }

    // A round of refine() measures its grid points and then its midpoints, and one of
    // refine_bounded() its grid points and then its bound tests, and either skips a call with
    // nothing to measure. So every call but checks straight after grid points starts a round.
    void measuring(bool checks) {
        if (!checks || !after_grid_points_)
            progress_.start_round();
        after_grid_points_ = !checks;
    }

    void end_rounds() { progress_.end_round(); }

private:
    std::string name_;
    spice::Runner& runner_;
    nlohmann::json& report_;
    spice::Stats start_;
    std::chrono::steady_clock::time_point clock_;
    spice::RoundProgress progress_;
    bool after_grid_points_ = false;
};

liberty::Table to_table(const Grid& grid, std::size_t table, bool two_axes, const std::string& variable1,
                        const std::string& variable2, double unit1, double unit2, double unit) {
    liberty::Table out;
    out.variable1 = variable1;
    for (double x : grid.axis1)
        out.index1.push_back(x / unit1);
    if (two_axes) {
        out.variable2 = variable2;
        for (double x : grid.axis2)
            out.index2.push_back(x / unit2);
    }
    for (double value : grid_table(grid, table))
        out.values.push_back(value / unit);
    return out;
}

std::string key_style(const Plan& plan) { return plan.aged ? plan.style + "/" + plan.corner.name : plan.style; }

std::string arc_name(const Arc& arc) { return arc.related_pin + "->" + arc.pin + " " + arc.timing_type; }

// The value that a fresh report holds at a point, matched to a femtosecond since the slews went
// through the report in nanoseconds.
template <typename Value>
const Value* fresh_at(const std::map<Coordinate, Value>& values, const Coordinate& at) {
    auto near = [](double a, double b) { return std::fabs(a - b) < 1e-15; };
    auto found = values.lower_bound({at.first - 1e-15, -1.0});
    for (; found != values.end() && found->first.first < at.first + 1e-15; ++found)
        if (near(found->first.first, at.first) && near(found->first.second, at.second))
            return &found->second;
    return nullptr;
}

nlohmann::json refinement_report(const Refinement& refinement, const std::vector<std::string>& names,
                                 const Grid& grid) {
    nlohmann::json out = {{"rounds", refinement.rounds},
                          {"points", refinement.points},
                          {"capped", refinement.capped},
                          {"axis1", grid.axis1.size()},
                          {"axis2", grid.axis2.size()},
                          {"index1", grid.axis1},
                          {"index2", grid.axis2}};
    for (std::size_t i = 0; i < refinement.worst.size() && i < names.size(); ++i) {
        const auto& worst = refinement.worst[i];
        out["worst_midpoint"][names[i]] = {{"at", {worst.at.first, worst.at.second}},
                                           {"simulated", worst.simulated},
                                           {"interpolated", worst.interpolated},
                                           {"error", worst.simulated - worst.interpolated}};
    }
    return out;
}

}

Fresh read_fresh(const nlohmann::json& report) {
    Fresh fresh;
    auto axes = [](const std::string& name, const nlohmann::json& table) {
        Fresh::Axes out;
        for (double x : table.at("index1"))
            out.axis1.push_back(x);
        for (double x : table.at("index2"))
            out.axis2.push_back(x);
        if (out.axis1.size() < 2 || out.axis2.empty())
            throw std::runtime_error(fmt::format("the fresh table {} has {} points on its first axis and {} on its "
                                                 "second, where at least two and one are needed",
                                                 name, out.axis1.size(), out.axis2.size()));
        return out;
    };
    try {
        for (const auto& [name, arc] : report.at("arcs").items())
            fresh.arcs[name] = axes(name, arc);
        if (report.contains("constraints"))
            for (const auto& [name, table] : report.at("constraints").items()) {
                const Fresh::Axes grid = axes(name, table);
                fresh.constraints[name] = grid;
                const bool pulse = grid.axis2.size() == 1 && grid.axis2.front() == 0.0;
                for (const auto& search : table.at("searches")) {
                    if (!search.at("check").get<std::string>().empty())
                        continue;
                    const Coordinate at{search.at("related_slew_ns").get<double>() * ns,
                                        pulse ? 0.0 : search.at("constrained_slew_ns").get<double>() * ns};
                    const auto& pass_fail = search.at("pass_fail_ns");
                    fresh.solved[name][search.at("side").get<std::string>()][at] = {
                        pass_fail.is_null() ? std::nan("") : pass_fail.get<double>() * ns,
                        search.at("second_ns").get<double>() * ns};
                }
            }
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(std::string("a fresh report lacks a grid or a search field: ") + error.what());
    }
    return fresh;
}

double drift_at(const std::map<Coordinate, double>& drift, const Coordinate& at) {
    if (drift.empty())
        return 0.0;
    std::vector<double> axis1, axis2;
    for (const auto& [point, value] : drift) {
        axis1.push_back(point.first);
        axis2.push_back(point.second);
    }
    auto unique = [](std::vector<double>& axis) {
        std::sort(axis.begin(), axis.end());
        axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
    };
    unique(axis1);
    unique(axis2);
    liberty::Table table;
    table.index1 = axis1;
    if (axis2.size() > 1)
        table.index2 = axis2;
    bool whole = axis1.size() >= 2;
    for (double x1 : axis1)
        for (double x2 : axis2) {
            auto found = drift.find({x1, x2});
            whole = whole && found != drift.end();
            table.values.push_back(found == drift.end() ? 0.0 : found->second);
        }
    const bool inside = at.first >= axis1.front() && at.first <= axis1.back() && at.second >= axis2.front() &&
                        at.second <= axis2.back();
    if (whole && inside)
        return table.two_axes() ? liberty::interpolate(table, at.first, at.second) : liberty::interpolate(table, at.first);
    auto nearest = drift.begin();
    auto distance = [&](const Coordinate& point) {
        return std::hypot(point.first - at.first, point.second - at.second);
    };
    for (auto it = drift.begin(); it != drift.end(); ++it)
        if (distance(it->first) < distance(nearest->first))
            nearest = it;
    return nearest->second;
}

std::optional<double> along_line(const std::map<Coordinate, double>& known, const Coordinate& at) {
    for (int axis : {1, 2}) {
        const std::pair<double, double>* below = nullptr;
        const std::pair<double, double>* above = nullptr;
        std::pair<double, double> low{0, 0}, high{0, 0};
        for (const auto& [coordinate, value] : known) {
            double line = axis == 1 ? coordinate.second : coordinate.first;
            double position = axis == 1 ? coordinate.first : coordinate.second;
            double target_line = axis == 1 ? at.second : at.first;
            double target = axis == 1 ? at.first : at.second;
            if (line != target_line)
                continue;
            if (position < target && (!below || position > low.first)) {
                low = {position, value};
                below = &low;
            }
            if (position > target && (!above || position < high.first)) {
                high = {position, value};
                above = &high;
            }
        }
        if (below && above) {
            double target = axis == 1 ? at.first : at.second;
            return low.second + (high.second - low.second) * (target - low.first) / (high.first - low.first);
        }
    }
    return std::nullopt;
}

double slowest_clock_to_output(const std::vector<liberty::Table>& tables, double load) {
    double slowest = 0.0;
    for (const auto& table : tables)
        for (double slew : table.index1)
            slowest = std::max(slowest, liberty::interpolate(table, slew, load));
    return slowest;
}

void read_grid(const std::filesystem::path& cell_template, Plan& plan) {
    std::tie(plan.delay_slews, plan.delay_loads, plan.constraint_slews) = read_grid_values(cell_template);
}

spice::Deck cell_deck(const Plan& plan, const CellTemplate& cell, const std::vector<std::string>& storage) {
    netlist::Subckt subckt = netlist::read_subckt(plan.netlist, cell.name);
    std::string sources, loads, connections;
    for (const auto& input : cell.inputs())
        sources += fmt::format("{} {} 0 pwl(0 0 1 0)\n", source_name(input), node_name(input));
    auto outputs = cell.outputs();
    for (std::size_t i = 0; i < outputs.size(); ++i)
        loads += fmt::format("{} {} 0 {:g}\n", i == 0 ? "cload" : "cload_" + node_name(outputs[i]), node_name(outputs[i]),
                             plan.constraint_load);
    for (const auto& port : subckt.ports) {
        std::string net = node_name(port);
        if (port == "VPWR" || port == "VPB")
            net = "vpwr";
        else if (port == "VGND" || port == "VNB")
            net = "0";
        connections += net + " ";
    }
    // A switch of 1 kOhm from each storage net to each rail, closed at the operating point where a
    // point picks that net's rail, since a weak current pull did not pick the state of dfrtp_1.
    std::string picks;
    for (std::size_t i = 0; i < storage.size(); ++i)
        for (int level : {0, 1})
            picks += fmt::format("s{0} xcell.{1} {2} c{0} 0 ebbage_pick\n{3} c{0} 0 pwl(0 0 1 0)\n",
                                 pick_source(i, level).substr(1), storage[i], level ? "vpwr" : "0",
                                 pick_source(i, level));
    if (!picks.empty())
        picks += ".model ebbage_pick sw vt=0.5 vh=0 ron=1k roff=1e16\n";
    std::string head = spice::render(spice::read_template(plan.decks / "cell.sp"),
                                     {{"cell", cell.name},
                                      {"corner", plan.corner.name},
                                      {"style", plan.style},
                                      {"models", plan.models.string()},
                                      {"process", plan.corner.process},
                                      {"netlist", std::filesystem::absolute(plan.netlist).string()},
                                      {"temperature", fmt::format("{:g}", plan.corner.temperature)},
                                      {"options", "method=trap"},
                                      {"vdd", fmt::format("{:g}", plan.corner.vdd)},
                                      {"sources", sources},
                                      {"loads", loads},
                                      {"connections", connections},
                                      {"picks", picks}});
    // A point whose outcome its check already holds runs no transient, and ngspice in batch mode
    // calls a session without any analysis an empty netlist, so each session starts with one
    // operating point. Its plot is destroyed at once, since the points keep their vectors in
    // the constant plot.
    return {head, "op\nsetplot const\ndestroy all"};
}

namespace {

// What every stage of one cell shares.
struct Work {
    const Plan& plan;
    const CellTemplate& cell;
    spice::Runner& runner;
    const spice::Deck& deck;
    Conditions conditions;
    nlohmann::json& report;
    liberty::Cell& out;

    liberty::Pin& pin(const std::string& name) {
        for (auto& pin : out.pins)
            if (pin.name == name)
                return pin;
        throw std::runtime_error("no pin " + name);
    }
};

void capacitance_stage(Work& work) {
    Stage stage("capacitance", work.runner, work.report, *work.plan.progress, work.cell.name);
    std::vector<CapacitancePoint> points;
    std::vector<spice::Point> decks;
    points.reserve(work.cell.capacitance.size());
    for (const auto& entry : work.cell.capacitance) {
        points.push_back({"capacitance/" + entry.pin, &entry, work.plan.capacitance_slew, work.plan.constraint_load});
        decks.push_back(capacitance_point(points.back(), work.conditions, work.plan.decks));
    }
    stage.measuring(false);
    auto results = work.runner.run(work.deck, decks);
    stage.end_rounds();
    for (std::size_t i = 0; i < points.size(); ++i) {
        CapacitanceValue value = read_capacitance(points[i], results[i]);
        auto& pin = work.pin(points[i].entry->pin);
        pin.rise_capacitance = value.rise / pf;
        pin.fall_capacitance = value.fall / pf;
        pin.capacitance = value.mean() / pf;
        work.report["capacitance"][pin.name] = {{"rise_pf", value.rise / pf}, {"fall_pf", value.fall / pf}};
    }
}

// Delay and transition tables, every arc refined in the same rounds. Returns the slowest
// clock-to-output delay at the constraint load, which sizes the constraint windows.
double delay_stage(Work& work) {
    const Plan& plan = work.plan;
    const CellTemplate& cell = work.cell;
    std::vector<std::vector<Edge>> edges_of(cell.arcs.size());
    std::vector<std::vector<std::string>> names_of(cell.arcs.size());
    std::vector<Grid> grids;
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        for (const auto& entry : cell.arcs[a].cases)
            if (std::find(edges_of[a].begin(), edges_of[a].end(), entry.output_edge) == edges_of[a].end())
                edges_of[a].push_back(entry.output_edge);
        for (Edge edge : edges_of[a]) {
            names_of[a].push_back(edge == Edge::rise ? "cell_rise" : "cell_fall");
            names_of[a].push_back(edge == Edge::rise ? "rise_transition" : "fall_transition");
        }
        grids.push_back(Grid{plan.delay_slews, plan.delay_loads, {}, {}});
        if (plan.fresh) {
            auto found = plan.fresh->arcs.find(arc_name(cell.arcs[a]));
            if (found != plan.fresh->arcs.end())
                grids.back() = Grid{found->second.axis1, found->second.axis2, {}, {}};
        }
    }
    std::vector<std::string> failures(cell.arcs.size());

    Stage stage("delay", work.runner, work.report, *work.plan.progress, work.cell.name);
    Measure measure = [&](const std::vector<Request>& requests) {
        stage.measuring(!requests.empty() && requests.front().check);
        std::vector<DelayPoint> points;
        std::vector<spice::Point> decks;
        for (const auto& request : requests) {
            const Arc& arc = cell.arcs[request.grid];
            for (std::size_t c = 0; c < arc.cases.size(); ++c) {
                DelayPoint point{key_of(fmt::format("delay/{}/{}/{}", arc.related_pin, arc.pin, c), request.at.first,
                                        request.at.second, pf),
                                 &arc, &arc.cases[c], request.at.first, request.at.second};
                points.push_back(point);
                decks.push_back(delay_point(point, work.conditions, plan.decks));
            }
        }
        auto results = work.runner.run(work.deck, decks);
        std::vector<std::vector<double>> values;
        std::size_t index = 0;
        for (const auto& request : requests) {
            const Arc& arc = cell.arcs[request.grid];
            std::map<Edge, std::vector<DelayValue>> by_edge;
            bool failed = false;
            for (std::size_t c = 0; c < arc.cases.size(); ++c, ++index) {
                try {
                    by_edge[arc.cases[c].output_edge].push_back(read_delay(points[index], results[index]));
                } catch (const std::exception& error) {
                    if (failures[request.grid].empty())
                        failures[request.grid] = error.what();
                    grids[request.grid].failed = true;
                    failed = true;
                }
            }
            std::vector<double> row;
            for (Edge edge : edges_of[request.grid]) {
                DelayValue value = failed ? DelayValue{} : slowest(by_edge[edge]);
                row.push_back(value.delay);
                row.push_back(value.transition);
            }
            values.push_back(row);
        }
        return values;
    };
    auto refinements = refine(grids, measure, plan.delay_rule);
    stage.end_rounds();

    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        const Arc& arc = cell.arcs[a];
        const Grid& grid = grids[a];
        const std::string name = arc_name(arc);
        work.report["arcs"][name] = refinement_report(refinements[a], names_of[a], grid);
        std::cout << fmt::format("arc {}: grid {}x{}, {} points and {} midpoints in {} rounds{}", name,
                                 grid.axis1.size(), grid.axis2.size(), refinements[a].points, refinements[a].checks,
                                 refinements[a].rounds, refinements[a].capped ? ", capped" : "")
                  << std::endl;
        if (!failures[a].empty()) {
            work.report["missing"].push_back(
                {{"arc", name},
                 {"key", missing_key("arc", cell.name, key_style(plan),
                                     fmt::format("{}/{}/{}", arc.related_pin, arc.pin, arc.timing_type))},
                 {"error", failures[a]}});
            std::cerr << "arc " << name << " left out: " << failures[a] << std::endl;
            continue;
        }
        liberty::Timing timing;
        timing.related_pin = arc.related_pin;
        timing.timing_type = arc.timing_type;
        timing.timing_sense = arc.timing_sense;
        for (std::size_t t = 0; t < names_of[a].size(); ++t)
            timing.tables[names_of[a][t]] =
                to_table(grid, t, true, "input_net_transition", "total_output_net_capacitance", ns, pf, ns);
        work.pin(arc.pin).timings.push_back(timing);
    }

    std::vector<liberty::Table> clock_tables;
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        if (!work.pin(cell.arcs[a].related_pin).clock || !failures[a].empty())
            continue;
        for (std::size_t t = 0; t < names_of[a].size(); t += 2)
            clock_tables.push_back(to_table(grids[a], t, true, "", "", 1.0, 1.0, 1.0));
    }
    return slowest_clock_to_output(clock_tables, plan.constraint_load);
}

const char* solve_name(Solve solve) {
    return solve == Solve::both ? "both" : solve == Solve::second ? "second" : "pass-fail";
}

const char* check_name(int axis) { return axis == 0 ? "centre" : "line"; }

// A constraint table with every side state that it is measured in; the largest value is kept.
struct ConstraintTable {
    const Constraint* constraint = nullptr;
    std::vector<const ConstraintCase*> cases;
    std::string name;
};

// What the searches and bound tests of one table have found, by side state and point.
struct TableRecord {
    std::vector<std::map<Coordinate, double>> first_of;
    std::vector<std::map<Coordinate, double>> second_of;
    std::vector<std::map<Coordinate, TrialBounds>> seen_of;
    std::vector<std::map<Coordinate, double>> reference_of;
    std::vector<std::map<Coordinate, bool>> limited_of;
    // ramp-limited slews of a pulse table below or above which the onset of the ramp limit is
    // known to within its resolution
    std::set<double> onsets;
    nlohmann::json searches = nlohmann::json::array();
    std::string failure;
    int transients = 0;
    int grid_transients = 0;
    int grid_searches = 0;
    int bound_transients = 0;
    int bound_tests = 0;
    int check_transients = 0;
    int check_searches = 0;
    int onset_transients = 0;
    int onset_searches = 0;
    Brackets widest;

    void resize(std::size_t sides) {
        first_of.resize(sides);
        second_of.resize(sides);
        seen_of.resize(sides);
        reference_of.resize(sides);
        limited_of.resize(sides);
    }

    // every side state of the point ramp-limited
    bool limited(const Coordinate& at) const {
        return std::all_of(limited_of.begin(), limited_of.end(), [&](const std::map<Coordinate, bool>& side) {
            auto found = side.find(at);
            return found != side.end() && found->second;
        });
    }
};

std::string point_key(const ConstraintTable& table, std::size_t side, const std::string& kind,
                      const Coordinate& at) {
    return key_of(fmt::format("constraint/{}/{}/{}{}{}", table.constraint->pin, table.constraint->timing_type,
                              table.cases[side]->table, table.cases.size() > 1 ? "/" + std::to_string(side) : "",
                              kind.empty() ? "" : "/" + kind),
                  at.first, at.second, ns);
}

ConstraintPoint bare_point(const ConstraintTable& table, std::size_t side, const std::string& kind,
                           const Coordinate& at, double clock_to_output) {
    ConstraintPoint point;
    point.key = point_key(table, side, kind, at);
    point.constraint = table.constraint;
    point.entry = table.cases[side];
    point.related_slew = at.first;
    point.constrained_slew = table.constraint->pulse() ? at.first : at.second;
    size_bracket(point, clock_to_output);
    return point;
}

ConstraintPoint plan_point(const ConstraintTable& table, std::size_t side, const TableRecord& record,
                           const Coordinate& at, const Plan& plan, double clock_to_output) {
    const ConstraintCase* entry = table.cases[side];
    ConstraintPoint point = bare_point(table, side, "", at, clock_to_output);

    // a point that a check searched keeps its value, and one that a check bounded starts from its
    // trials
    const auto& seconds_known = record.second_of[side];
    auto kept = seconds_known.find(at);
    auto bounded = record.seen_of[side].find(at);
    if (kept != seconds_known.end())
        point.solve = Solve::first;

    const double reach = plan.limits.warm_half_width;
    auto inside = [&](const std::optional<double>& guess) {
        return guess && *guess - reach > point.fail_end && *guess + reach < point.pass_end ? guess : std::nullopt;
    };
    if (point.solve != Solve::first && bounded == record.seen_of[side].end())
        point.second_guess = inside(along_line(seconds_known, at));
    point.guess = inside(along_line(record.first_of[side], at));

    // An aged grid point without aged neighbours starts from the fresh value, moved by the
    // difference between aged and fresh values at the kit slews that are already solved.
    if (plan.fresh) {
        auto table_found = plan.fresh->solved.find(table.name);
        if (table_found != plan.fresh->solved.end()) {
            auto side_found = table_found->second.find(entry->side);
            const Fresh::Solved* solved =
                side_found == table_found->second.end() ? nullptr : fresh_at(side_found->second, at);
            auto moved = [&](double fresh_value, const std::map<Coordinate, double>& aged, bool pass_fail) {
                std::map<Coordinate, double> drift;
                for (const auto& [where, value] : aged)
                    if (const Fresh::Solved* then = fresh_at(side_found->second, where)) {
                        double before = pass_fail ? then->pass_fail : then->second;
                        if (!std::isnan(before))
                            drift[where] = value - before;
                    }
                return fresh_value + drift_at(drift, at);
            };
            if (solved && point.solve != Solve::first && !point.second_guess &&
                bounded == record.seen_of[side].end())
                point.second_guess = inside(moved(solved->second, record.second_of[side], false));
            if (solved && !point.guess && !std::isnan(solved->pass_fail))
                point.guess = inside(moved(solved->pass_fail, record.first_of[side], true));
        }
    }
    if (point.solve == Solve::first)
        point.known_second = kept->second;
    if (bounded != record.seen_of[side].end()) {
        point.seen = bounded->second;
        point.known_reference = record.reference_of[side].at(at);
    }
    return point;
}

nlohmann::json search_entry(const ConstraintPoint& point, const ConstraintValue& value, const Coordinate& at,
                            const std::string& check, bool retried, int transients) {
    nlohmann::json entry = {{"related_slew_ns", at.first / ns},
                            {"constrained_slew_ns", point.constrained_slew / ns},
                            {"side", point.entry->side},
                            {"check", check},
                            {"solved", solve_name(point.solve)},
                            {"second_ns", value.second / ns},
                            {"second_criterion", value.pushout ? "push-out" : "glitch"},
                            {"second_bracket_ps", value.second_bracket / 1e-12},
                            {"second_steps", value.second_steps},
                            {"value_ns", value.value / ns},
                            {"reference_delay_ns", value.reference_delay / ns},
                            {"ramp_limited", value.ramp_limited},
                            {"pass_fail_ramp_limited", value.pass_fail_ramp_limited},
                            {"warm", point.guess.has_value() || point.second_guess.has_value()},
                            {"retried_cold", retried},
                            {"transients", transients}};
    entry["pass_fail_ns"] = std::isnan(value.pass_fail) ? nlohmann::json() : nlohmann::json(value.pass_fail / ns);
    entry["pass_fail_bracket_ps"] = value.pass_fail_bracket / 1e-12;
    entry["pass_fail_steps"] = value.pass_fail_steps;
    return entry;
}

void constraint_stage(Work& work, double clock_to_output) {
    const Plan& plan = work.plan;
    std::vector<ConstraintTable> tables;
    for (const auto& constraint : work.cell.constraints)
        for (const auto& entry : constraint.cases) {
            if (std::find(plan.kinds_left_out.begin(), plan.kinds_left_out.end(), constraint.timing_type) !=
                plan.kinds_left_out.end()) {
                const std::string name = constraint.pin + " " + constraint.timing_type + " " + entry.table;
                if (std::none_of(work.report["missing"].begin(), work.report["missing"].end(),
                                 [&](const nlohmann::json& item) { return item.value("constraint", "") == name; }))
                    work.report["missing"].push_back(
                        {{"constraint", name},
                         {"key", missing_key("table", work.cell.name, key_style(plan),
                                             fmt::format("{}/{}/{}", constraint.pin, constraint.timing_type, entry.table))},
                         {"error", plan.kinds_left_out_reason}});
                continue;
            }
            auto found = std::find_if(tables.begin(), tables.end(), [&](const ConstraintTable& table) {
                return table.constraint == &constraint && table.cases.front()->table == entry.table;
            });
            if (found == tables.end())
                tables.push_back({&constraint, {&entry}, constraint.pin + " " + constraint.timing_type + " " + entry.table});
            else
                found->cases.push_back(&entry);
        }

    std::vector<Grid> grids;
    std::vector<TableRecord> records(tables.size());
    for (std::size_t t = 0; t < tables.size(); ++t) {
        const bool pulse = tables[t].constraint->pulse();
        Grid grid{plan.constraint_slews, pulse ? std::vector<double>{0.0} : plan.constraint_slews, {}, {}};
        if (plan.fresh) {
            auto found = plan.fresh->constraints.find(tables[t].name);
            if (found != plan.fresh->constraints.end()) {
                grid.axis1 = found->second.axis1;
                grid.axis2 = found->second.axis2;
            }
        }
        grid.most_points = pulse ? plan.pulse_points : plan.constraint_rule.most_points;
        grids.push_back(grid);
        records[t].resize(tables[t].cases.size());
    }
    auto fail = [&](std::size_t t, const std::string& why) {
        if (records[t].failure.empty())
            records[t].failure = why;
        grids[t].failed = true;
    };

    Stage stage("constraint", work.runner, work.report, *work.plan.progress, work.cell.name);

    // grid points, each side state searched in full, or pass-fail alone where a check kept its value
    Measure measure_batch = [&](const std::vector<Request>& requests) {
        struct Planned {
            std::size_t request;
            std::size_t side;
            ConstraintPoint point;
        };
        std::vector<Planned> planned;
        std::vector<spice::Point> decks;
        for (std::size_t r = 0; r < requests.size(); ++r) {
            const Request& request = requests[r];
            for (std::size_t side = 0; side < tables[request.grid].cases.size(); ++side) {
                planned.push_back({r, side,
                                   plan_point(tables[request.grid], side, records[request.grid], request.at, plan,
                                              clock_to_output)});
                decks.push_back(
                    constraint_point(planned.back().point, work.conditions, plan.limits, plan.constraint_load, plan.decks));
            }
        }
        auto results = work.runner.run(work.deck, decks);
        std::vector<int> spent(planned.size(), 0);
        for (std::size_t i = 0; i < planned.size(); ++i)
            spent[i] = results[i].transients;

        // a warm search whose bracket did not hold is searched again from the cold bracket
        std::vector<std::size_t> again;
        std::vector<spice::Point> cold;
        for (std::size_t i = 0; i < planned.size(); ++i) {
            ConstraintPoint& point = planned[i].point;
            const auto code = results[i].values.count("code") ? static_cast<int>(results[i].values.at("code")) : 0;
            if (results[i].ok && !results[i].pass && (code == 2 || code == 3) && (point.guess || point.second_guess)) {
                point.guess.reset();
                point.second_guess.reset();
                point.key += "/cold";
                again.push_back(i);
                cold.push_back(constraint_point(point, work.conditions, plan.limits, plan.constraint_load, plan.decks));
            }
        }
        std::vector<bool> retried(planned.size(), false);
        if (!cold.empty()) {
            auto rerun = work.runner.run(work.deck, cold);
            for (std::size_t k = 0; k < again.size(); ++k) {
                results[again[k]] = rerun[k];
                spent[again[k]] += rerun[k].transients;
                retried[again[k]] = true;
            }
        }

        std::vector<std::vector<double>> sides(requests.size());
        for (std::size_t i = 0; i < planned.size(); ++i) {
            const Request& request = requests[planned[i].request];
            TableRecord& record = records[request.grid];
            const ConstraintPoint& point = planned[i].point;
            record.transients += spent[i];
            record.grid_transients += spent[i];
            ++record.grid_searches;
            try {
                ConstraintValue value = read_constraint(point, results[i], plan.limits);
                record.first_of[planned[i].side][request.at] = value.pass_fail;
                record.second_of[planned[i].side][request.at] = value.second;
                record.seen_of[planned[i].side][request.at] = value.seen;
                record.reference_of[planned[i].side][request.at] = value.reference_delay;
                record.limited_of[planned[i].side][request.at] = value.ramp_limited;
                keep_widest(record.widest, value);
                record.searches.push_back(search_entry(point, value, request.at, "", retried[i], spent[i]));
                sides[planned[i].request].push_back(value.value);
            } catch (const std::exception& error) {
                fail(request.grid, error.what());
            }
        }
        std::vector<std::vector<double>> values;
        for (const auto& measured : sides)
            values.push_back({measured.empty() ? 0.0 : widest(measured)});
        return values;
    };
    // An aged corner solves its grid points at the kit's slews first, so that the other grid
    // points start from their fresh values moved by the ageing seen there.
    auto at_kit_slews = [&](const Request& request) {
        auto kit = [&](double slew) {
            return std::any_of(plan.constraint_slews.begin(), plan.constraint_slews.end(),
                               [&](double x) { return std::fabs(x - slew) < 1e-15; });
        };
        return kit(request.at.first) && (request.at.second == 0.0 || kit(request.at.second));
    };
    Measure measure = [&](const std::vector<Request>& requests) {
        stage.measuring(false);
        std::vector<Request> first, then;
        for (const auto& request : requests)
            (plan.fresh && at_kit_slews(request) ? first : then).push_back(request);
        if (first.empty() || then.empty())
            return measure_batch(requests);
        auto first_values = measure_batch(first);
        auto then_values = measure_batch(then);
        std::vector<std::vector<double>> values;
        std::size_t a = 0, b = 0;
        for (const auto& request : requests)
            values.push_back(plan.fresh && at_kit_slews(request) ? first_values[a++] : then_values[b++]);
        return values;
    };

    // bound tests, and a search of each side that a failing test leaves open
    ProbeMeasure probe = [&](const std::vector<Probe>& probes) {
        stage.measuring(true);
        struct Planned {
            std::size_t probe;
            std::size_t side;
            ConstraintPoint point;
        };
        std::vector<Planned> planned;
        std::vector<spice::Point> decks;
        for (std::size_t p = 0; p < probes.size(); ++p) {
            const ConstraintTable& table = tables[probes[p].grid];
            for (std::size_t side = 0; side < table.cases.size(); ++side) {
                ConstraintPoint point = bare_point(table, side, "bound", probes[p].at, clock_to_output);
                if (point.entry->outcome.held)
                    point.known_reference = 0.0;
                decks.push_back(bound_point(point, work.conditions, plan.limits, plan.constraint_load, plan.decks,
                                            probes[p].interpolated, plan.constraint_rule.bound));
                planned.push_back({p, side, point});
            }
        }
        auto results = work.runner.run(work.deck, decks);
        std::vector<std::vector<BoundOutcome>> outcomes(probes.size());
        std::vector<bool> broken(probes.size(), false);
        for (std::size_t i = 0; i < planned.size(); ++i) {
            const Probe& at = probes[planned[i].probe];
            TableRecord& record = records[at.grid];
            record.transients += results[i].transients;
            record.bound_transients += results[i].transients;
            ++record.bound_tests;
            try {
                BoundOutcome outcome = read_bound(planned[i].point, results[i], at.interpolated, plan.constraint_rule.bound);
                record.seen_of[planned[i].side][at.at] = outcome.seen;
                record.reference_of[planned[i].side][at.at] =
                    planned[i].point.entry->outcome.held ? 0.0 : outcome.reference_delay;
                if (outcome.ramp_limited()) {
                    record.first_of[planned[i].side][at.at] = outcome.low;
                    record.second_of[planned[i].side][at.at] = outcome.low;
                }
                outcomes[planned[i].probe].push_back(outcome);
            } catch (const std::exception& error) {
                broken[planned[i].probe] = true;
                fail(at.grid, error.what());
            }
        }

        // A pulse interval with one ramp-limited end bends where the ramps begin to set the width,
        // which its midpoint can miss by twice the bound, so the slew where that happens is found
        // by bisection on the narrowest pulse and judged against the table.
        struct Onset {
            std::size_t probe;
            double free;
            double limited;
            std::vector<double> reference;
        };
        std::vector<Onset> onsets;
        for (std::size_t p = 0; p < probes.size(); ++p) {
            const ConstraintTable& table = tables[probes[p].grid];
            const TableRecord& record = records[probes[p].grid];
            const std::vector<double>& axis = grids[probes[p].grid].axis1;
            auto upper = std::upper_bound(axis.begin(), axis.end(), probes[p].at.first);
            if (broken[p] || !table.constraint->pulse() || upper == axis.begin() || upper == axis.end())
                continue;
            const double low = *std::prev(upper), high = *upper;
            const bool low_limited = record.limited({low, 0.0}), high_limited = record.limited({high, 0.0});
            const double limited = low_limited ? low : high;
            if (low_limited != high_limited && !record.onsets.count(limited))
                onsets.push_back({p, low_limited ? high : low, limited, std::vector<double>(table.cases.size(), 0.0)});
        }
        while (true) {
            struct Trial {
                std::size_t onset;
                std::size_t side;
                ConstraintPoint point;
            };
            std::vector<Trial> trials;
            std::vector<spice::Point> decks;
            std::vector<double> tried(onsets.size(), 0.0);
            for (std::size_t o = 0; o < onsets.size(); ++o) {
                if (broken[onsets[o].probe] || std::fabs(onsets[o].limited - onsets[o].free) <= plan.onset_resolution)
                    continue;
                const double slew = std::round((onsets[o].free + onsets[o].limited) / 2 * 1e15) / 1e15;
                tried[o] = slew;
                const ConstraintTable& table = tables[probes[onsets[o].probe].grid];
                for (std::size_t side = 0; side < table.cases.size(); ++side) {
                    ConstraintPoint point = bare_point(table, side, "onset", {slew, 0.0}, clock_to_output);
                    decks.push_back(offset_point(point, work.conditions, plan.limits, plan.constraint_load, plan.decks,
                                                 point.fail_end));
                    trials.push_back({o, side, point});
                }
            }
            if (trials.empty())
                break;
            auto found = work.runner.run(work.deck, decks);
            std::vector<bool> all_limited(onsets.size(), true);
            std::vector<std::vector<double>> references(onsets.size());
            for (std::size_t i = 0; i < trials.size(); ++i) {
                Onset& onset = onsets[trials[i].onset];
                TableRecord& record = records[probes[onset.probe].grid];
                record.transients += found[i].transients;
                record.onset_transients += found[i].transients;
                try {
                    OffsetTrial trial = read_offset(trials[i].point, found[i]);
                    all_limited[trials[i].onset] = all_limited[trials[i].onset] && trial.second;
                    references[trials[i].onset].push_back(trial.reference_delay);
                } catch (const std::exception& error) {
                    broken[onset.probe] = true;
                    fail(probes[onset.probe].grid, error.what());
                }
            }
            for (std::size_t o = 0; o < onsets.size(); ++o) {
                if (references[o].empty() || broken[onsets[o].probe])
                    continue;
                ++records[probes[onsets[o].probe].grid].onset_searches;
                if (all_limited[o]) {
                    onsets[o].limited = tried[o];
                    onsets[o].reference = references[o];
                } else {
                    onsets[o].free = tried[o];
                }
            }
        }
        std::vector<bool> kinked(probes.size(), false);
        std::vector<Verdict> verdicts(probes.size());
        for (const auto& onset : onsets) {
            const Probe& probe = probes[onset.probe];
            TableRecord& record = records[probe.grid];
            if (broken[onset.probe])
                continue;
            record.onsets.insert(onset.limited);
            const Coordinate at{onset.limited, 0.0};
            if (std::binary_search(grids[probe.grid].axis1.begin(), grids[probe.grid].axis1.end(), onset.limited))
                continue;
            const double narrowest = bare_point(tables[probe.grid], 0, "onset", at, clock_to_output).fail_end;
            if (std::fabs(narrowest - interpolated_at(grids[probe.grid], at)) <= plan.constraint_rule.bound)
                continue;
            for (std::size_t side = 0; side < tables[probe.grid].cases.size(); ++side) {
                record.first_of[side][at] = narrowest;
                record.second_of[side][at] = narrowest;
                record.seen_of[side][at] = {narrowest, -1.0, narrowest, -1.0};
                record.reference_of[side][at] = onset.reference[side];
                record.limited_of[side][at] = true;
            }
            kinked[onset.probe] = true;
            verdicts[onset.probe] = {false, narrowest, at};
        }

        std::vector<Planned> searching;
        std::vector<spice::Point> searches;
        for (std::size_t p = 0; p < probes.size(); ++p) {
            if (broken[p] || kinked[p])
                continue;
            if (bound_holds(outcomes[p])) {
                verdicts[p].within = true;
                continue;
            }
            for (std::size_t side : sides_to_search(outcomes[p])) {
                ConstraintPoint point = search_after_bound(
                    bare_point(tables[probes[p].grid], side, "check", probes[p].at, clock_to_output), outcomes[p][side]);
                searches.push_back(
                    constraint_point(point, work.conditions, plan.limits, plan.constraint_load, plan.decks));
                searching.push_back({p, side, point});
            }
        }
        auto found = work.runner.run(work.deck, searches);
        std::vector<std::vector<double>> values(probes.size());
        for (std::size_t i = 0; i < searching.size(); ++i) {
            const Probe& at = probes[searching[i].probe];
            TableRecord& record = records[at.grid];
            const ConstraintPoint& point = searching[i].point;
            record.transients += found[i].transients;
            record.check_transients += found[i].transients;
            ++record.check_searches;
            try {
                ConstraintValue value = read_constraint(point, found[i], plan.limits);
                record.second_of[searching[i].side][at.at] = value.second;
                record.seen_of[searching[i].side][at.at] = value.seen;
                keep_widest(record.widest, value);
                record.searches.push_back(
                    search_entry(point, value, at.at, check_name(at.axis), false, found[i].transients));
                values[searching[i].probe].push_back(value.value);
            } catch (const std::exception& error) {
                broken[searching[i].probe] = true;
                fail(at.grid, error.what());
            }
        }
        for (std::size_t p = 0; p < probes.size(); ++p)
            if (!verdicts[p].within && !broken[p] && !kinked[p])
                verdicts[p].value = widest(values[p]);
        return verdicts;
    };
    auto refinements = refine_bounded(grids, measure, probe, plan.constraint_rule);
    stage.end_rounds();

    for (std::size_t t = 0; t < tables.size(); ++t) {
        const ConstraintTable& table = tables[t];
        const Grid& grid = grids[t];
        const BoundRefinement& refinement = refinements[t];
        const TableRecord& record = records[t];
        const double remaining = std::fabs(refinement.worst.simulated - refinement.worst.interpolated);
        auto per = [](int transients, int searches) { return searches ? double(transients) / searches : 0.0; };
        auto tally = [](const CheckTally& checks) {
            return nlohmann::json{{"bound_tests", checks.run},
                                  {"searched", checks.searched},
                                  {"worst_searched_error_ps", checks.worst / 1e-12}};
        };
        nlohmann::json table_report = {{"rounds", refinement.rounds},
                                       {"points", refinement.points},
                                       {"capped", refinement.capped},
                                       {"met", refinement.met},
                                       {"axis1", grid.axis1.size()},
                                       {"axis2", grid.axis2.size()},
                                       {"index1", grid.axis1},
                                       {"index2", grid.axis2},
                                       {"checks", {{"line", tally(refinement.lines)}, {"centre", tally(refinement.centres)}}},
                                       {"worst_remaining_error_ps", remaining / 1e-12},
                                       {"largest_error_ps", refinement.largest / 1e-12}};
        if (remaining > 0)
            table_report["worst_remaining"] = {{"at", {refinement.worst.at.first, refinement.worst.at.second}},
                                               {"searched", refinement.worst.simulated},
                                               {"interpolated", refinement.worst.interpolated}};
        table_report["searches"] = record.searches;
        table_report["sides"] = table.cases.size();
        table_report["transients"] = record.transients;
        table_report["grid_point_searches"] = record.grid_searches;
        table_report["transients_per_grid_point"] = per(record.grid_transients, record.grid_searches);
        table_report["bound_tests"] = record.bound_tests;
        table_report["transients_per_bound_test"] = per(record.bound_transients, record.bound_tests);
        table_report["check_searches"] = record.check_searches;
        table_report["onset_steps"] = record.onset_searches;
        table_report["onset_transients"] = record.onset_transients;
        table_report["transients_per_check_search"] = per(record.check_transients, record.check_searches);
        table_report["widest_second_bracket_ps"] = record.widest.second / 1e-12;
        table_report["widest_pass_fail_bracket_ps"] = record.widest.pass_fail / 1e-12;
        work.report["constraints"][table.name] = table_report;
        std::cout << fmt::format("constraint {}: grid {}x{}, {} transients, {} line and {} centre checks, {} searched, "
                                 "worst searched {:.2f} and {:.2f} ps, remaining {:.2f} ps{}",
                                 table.name, grid.axis1.size(), grid.axis2.size(), record.transients,
                                 refinement.lines.run, refinement.centres.run,
                                 refinement.lines.searched + refinement.centres.searched, refinement.lines.worst / 1e-12,
                                 refinement.centres.worst / 1e-12, remaining / 1e-12,
                                 refinement.met ? "" : ", not met")
                  << std::endl;

        std::string failure = record.failure;
        if (failure.empty() && !refinement.met)
            failure = fmt::format("a check lies {:.2f} ps from the table, over the {:.1f} ps bound, with no axis "
                                  "left to take its line ({} and {} points)",
                                  remaining / 1e-12, plan.constraint_rule.bound / 1e-12, grid.axis1.size(),
                                  grid.axis2.size());
        if (!failure.empty()) {
            work.report["missing"].push_back(
                {{"constraint", table.name},
                 {"key", missing_key("table", work.cell.name, key_style(plan),
                                     fmt::format("{}/{}/{}", table.constraint->pin, table.constraint->timing_type,
                                                 table.cases.front()->table))},
                 {"error", failure}});
            std::cerr << "constraint " << table.name << " left out: " << failure << std::endl;
            continue;
        }
        const bool pulse = table.constraint->pulse();
        liberty::Table lookup =
            to_table(grid, 0, !pulse, "related_pin_transition", "constrained_pin_transition", ns, ns, ns);
        auto& pin = work.pin(table.constraint->pin);
        auto found = std::find_if(pin.timings.begin(), pin.timings.end(), [&](const liberty::Timing& timing) {
            return timing.timing_type == table.constraint->timing_type &&
                   timing.related_pin == table.constraint->related_pin;
        });
        if (found == pin.timings.end()) {
            liberty::Timing timing;
            timing.related_pin = table.constraint->related_pin;
            timing.timing_type = table.constraint->timing_type;
            pin.timings.push_back(timing);
            found = std::prev(pin.timings.end());
        }
        found->tables[table.cases.front()->table] = lookup;
    }
}

}

liberty::Cell cell_outline(const Plan& plan, const CellTemplate& cell) {
    liberty::Cell out;
    out.name = cell.name;
    out.area = liberty::read_lef_area(plan.lef, cell.name);
    out.pg_pins = cell.pg_pins;
    out.storage = cell.storage;
    out.pins = cell.pins;
    double largest_slew = std::max(plan.delay_slews.back(), plan.constraint_slews.back());
    for (auto& pin : out.pins) {
        if (pin.direction == "input")
            pin.max_transition = largest_slew / ns;
        else
            pin.max_capacitance = plan.delay_loads.back() / pf;
    }
    return out;
}

std::string missing_key(const std::string& kind, const std::string& cell, const std::string& style,
                        const std::string& item) {
    return fmt::format("ebbage:{}:{}/{}{}", kind, cell, style, item.empty() ? "" : "/" + item);
}

Characterised characterise(const Plan& plan, spice::Runner& runner) {
    CellTemplate cell = read_cell_template(plan.cell_template);
    std::vector<std::string> storage;
    if (has_settled_case(cell))
        storage = settle_cases(cell, netlist::read_subckt(plan.kit_netlist, cell.name),
                               netlist::read_subckt(plan.netlist, cell.name));
    spice::Deck deck = cell_deck(plan, cell, storage);

    Characterised result;
    nlohmann::json& report = result.report;
    report["cell"] = cell.name;
    report["corner"] = plan.corner.name;
    report["style"] = plan.style;
    report["netlist_hash"] = netlist::content_hash(netlist::write_subckt(netlist::read_subckt(plan.netlist, cell.name)));
    report["missing"] = nlohmann::json::array();

    liberty::Cell& out = result.cell;
    out = cell_outline(plan, cell);

    Work work{plan, cell, runner, deck, plan.conditions, report, out};
    work.conditions.vdd = plan.corner.vdd;
    work.conditions.storage = storage;

    // The delay stage starts the instances that the capacitance and constraint stages keep
    // using, so that the three capacitance points do not each load the models.
    double clock_to_output = delay_stage(work);
    capacitance_stage(work);

    if (!cell.constraints.empty() && !(clock_to_output > 0))
        throw std::runtime_error(cell.name + ": constraints need a measured clock-to-output delay");
    report["clock_to_output_ns"] = clock_to_output / ns;
    if (!plan.constraints_left_out.empty()) {
        if (!cell.constraints.empty())
            report["missing"].push_back({{"constraints", "all"},
                                         {"key", missing_key("constraints", cell.name, key_style(plan), "")},
                                         {"error", plan.constraints_left_out}});
        return result;
    }
    work.conditions.gap = std::max(plan.conditions.gap, clock_to_output);
    work.conditions.settle = 2 * clock_to_output;
    constraint_stage(work, clock_to_output);
    return result;
}

}
