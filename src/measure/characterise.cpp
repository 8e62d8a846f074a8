#include "measure/characterise.h"

#include "liberty/kit.h"
#include "liberty/table.h"
#include "measure/capacitance.h"
#include "measure/delay.h"
#include "netlist/netlist.h"
#include "spice/deck.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <iostream>
#include <optional>
#include <stdexcept>

namespace ebbage::measure {

namespace {

constexpr double ns = 1e-9;
constexpr double pf = 1e-12;

std::vector<double> numbers(const toml::table& table, const std::string& key, double unit,
                            const std::string& file) {
    auto* array = table[key].as_array();
    if (!array || array->size() < 2)
        throw std::runtime_error(file + ": [grid] " + key + " needs at least two values");
    std::vector<double> values;
    for (const auto& node : *array) {
        auto value = node.value<double>();
        if (!value)
            throw std::runtime_error(file + ": [grid] " + key + " holds a value that is not a number");
        values.push_back(*value * unit);
    }
    if (!std::is_sorted(values.begin(), values.end()) ||
        std::adjacent_find(values.begin(), values.end()) != values.end())
        throw std::runtime_error(file + ": [grid] " + key + " is not strictly increasing");
    return values;
}

std::string key_of(const std::string& prefix, double x1, double x2, double unit2) {
    return fmt::format("{}/{:.6g}/{:.6g}", prefix, x1 / ns, x2 / unit2);
}

class Stage {
public:
    Stage(std::string name, spice::Runner& runner, nlohmann::json& report)
        : name_(std::move(name)), runner_(runner), report_(report), start_(runner.stats()),
          clock_(std::chrono::steady_clock::now()) {}
    ~Stage() {
        const auto& now = runner_.stats();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - clock_).count();
        int transients = now.transients - start_.transients;
        report_["stages"][name_] = {{"transients", transients},
                                    {"cached_points", now.cached_points - start_.cached_points},
                                    {"sessions", now.sessions - start_.sessions},
                                    {"seconds", seconds}};
        std::cout << fmt::format("stage {:<28} {:>6} transients {:>8.1f} s", name_, transients, seconds)
                  << std::endl;
    }

private:
    std::string name_;
    spice::Runner& runner_;
    nlohmann::json& report_;
    spice::Stats start_;
    std::chrono::steady_clock::time_point clock_;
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

// A warm start for a point between known points on one grid line, by linear interpolation.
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

nlohmann::json refinement_report(const Refinement& refinement, const std::vector<std::string>& names,
                                 const Grid& grid) {
    nlohmann::json out = {{"rounds", refinement.rounds},
                          {"points", refinement.points},
                          {"capped", refinement.capped},
                          {"axis1", grid.axis1.size()},
                          {"axis2", grid.axis2.size()}};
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

void read_grid(const std::filesystem::path& cell_template, Plan& plan) {
    const std::string file = cell_template.string();
    toml::table root;
    try {
        root = toml::parse_file(file);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(file + ": does not parse: " + std::string(error.description()));
    }
    auto* grid = root["grid"].as_table();
    if (!grid)
        throw std::runtime_error(file + ": missing [grid]");
    plan.delay_slews = numbers(*grid, "delay_slews", ns, file);
    plan.delay_loads = numbers(*grid, "delay_loads", pf, file);
    plan.constraint_slews = numbers(*grid, "constraint_slews", ns, file);
}

spice::Deck cell_deck(const Plan& plan, const CellTemplate& cell) {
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
                                      {"connections", connections}});
    return {head, ""};
}

Characterised characterise(const Plan& plan, spice::Runner& runner) {
    CellTemplate cell = read_cell_template(plan.cell_template);
    spice::Deck deck = cell_deck(plan, cell);
    Conditions conditions = plan.conditions;
    conditions.vdd = plan.corner.vdd;

    Characterised result;
    nlohmann::json& report = result.report;
    report["cell"] = cell.name;
    report["corner"] = plan.corner.name;
    report["style"] = plan.style;
    report["netlist_hash"] = netlist::content_hash(netlist::write_subckt(netlist::read_subckt(plan.netlist, cell.name)));
    report["missing"] = nlohmann::json::array();

    liberty::Cell& out = result.cell;
    out.name = cell.name;
    out.area = liberty::read_lef_area(plan.lef, cell.name);
    out.pg_pins = cell.pg_pins;
    out.storage = cell.storage;
    out.pins = cell.pins;
    auto pin_of = [&](const std::string& name) -> liberty::Pin& {
        for (auto& pin : out.pins)
            if (pin.name == name)
                return pin;
        throw std::runtime_error("no pin " + name);
    };
    double largest_slew = std::max(plan.delay_slews.back(), plan.constraint_slews.back());
    for (auto& pin : out.pins) {
        if (pin.direction == "input")
            pin.max_transition = largest_slew / ns;
        else
            pin.max_capacitance = plan.delay_loads.back() / pf;
    }

    // pin capacitance
    {
        Stage stage("capacitance", runner, report);
        std::vector<CapacitancePoint> points;
        std::vector<spice::Point> decks;
        for (const auto& entry : cell.capacitance) {
            points.push_back({"capacitance/" + entry.pin, &entry, plan.capacitance_slew});
            decks.push_back(capacitance_point(points.back(), conditions));
        }
        auto results = runner.run(deck, decks);
        for (std::size_t i = 0; i < points.size(); ++i) {
            CapacitanceValue value = read_capacitance(points[i], results[i]);
            auto& pin = pin_of(points[i].entry->pin);
            pin.rise_capacitance = value.rise / pf;
            pin.fall_capacitance = value.fall / pf;
            pin.capacitance = value.mean() / pf;
            report["capacitance"][pin.name] = {{"rise_pf", value.rise / pf}, {"fall_pf", value.fall / pf}};
        }
    }

    // delay and transition tables, every arc refined in the same rounds
    std::vector<std::vector<Edge>> edges_of(cell.arcs.size());
    std::vector<std::vector<std::string>> names_of(cell.arcs.size());
    std::vector<Grid> delay_grids;
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        for (const auto& entry : cell.arcs[a].cases)
            if (std::find(edges_of[a].begin(), edges_of[a].end(), entry.output_edge) == edges_of[a].end())
                edges_of[a].push_back(entry.output_edge);
        for (Edge edge : edges_of[a]) {
            names_of[a].push_back(edge == Edge::rise ? "cell_rise" : "cell_fall");
            names_of[a].push_back(edge == Edge::rise ? "rise_transition" : "fall_transition");
        }
        delay_grids.push_back(Grid{plan.delay_slews, plan.delay_loads, {}, {}});
    }
    std::vector<std::string> delay_failures(cell.arcs.size());
    {
        Stage stage("delay", runner, report);
        Measure measure = [&](const std::vector<Request>& requests) {
            std::vector<DelayPoint> points;
            std::vector<spice::Point> decks;
            for (const auto& request : requests) {
                const Arc& arc = cell.arcs[request.grid];
                for (std::size_t c = 0; c < arc.cases.size(); ++c) {
                    DelayPoint point{key_of(fmt::format("delay/{}/{}/{}", arc.related_pin, arc.pin, c),
                                            request.at.first, request.at.second, pf),
                                     &arc, &arc.cases[c], request.at.first, request.at.second};
                    points.push_back(point);
                    decks.push_back(delay_point(point, conditions));
                }
            }
            auto results = runner.run(deck, decks);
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
                        if (delay_failures[request.grid].empty())
                            delay_failures[request.grid] = error.what();
                        delay_grids[request.grid].failed = true;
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
        auto refinements = refine(delay_grids, measure, plan.delay_rule);

        for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
            const Arc& arc = cell.arcs[a];
            const Grid& grid = delay_grids[a];
            const std::string name = arc.related_pin + "->" + arc.pin + " " + arc.timing_type;
            report["arcs"][name] = refinement_report(refinements[a], names_of[a], grid);
            std::cout << fmt::format("arc {}: grid {}x{}, {} points and {} midpoints in {} rounds{}", name,
                                     grid.axis1.size(), grid.axis2.size(), refinements[a].points,
                                     refinements[a].checks, refinements[a].rounds,
                                     refinements[a].capped ? ", capped" : "")
                      << std::endl;
            if (!delay_failures[a].empty()) {
                report["missing"].push_back({{"arc", name}, {"error", delay_failures[a]}});
                std::cerr << "arc " << name << " left out: " << delay_failures[a] << std::endl;
                continue;
            }
            liberty::Timing timing;
            timing.related_pin = arc.related_pin;
            timing.timing_type = arc.timing_type;
            timing.timing_sense = arc.timing_sense;
            for (std::size_t t = 0; t < names_of[a].size(); ++t)
                timing.tables[names_of[a][t]] = to_table(grid, t, true, "input_net_transition",
                                                         "total_output_net_capacitance", ns, pf, ns);
            pin_of(arc.pin).timings.push_back(timing);
        }
    }

    // constraint windows and brackets, sized from the slowest clock-to-output delay at their load
    double clock_to_output = 0.0;
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        if (!pin_of(cell.arcs[a].related_pin).clock || !delay_failures[a].empty())
            continue;
        for (std::size_t t = 0; t < names_of[a].size(); t += 2) {
            liberty::Table table = to_table(delay_grids[a], t, true, "", "", 1.0, 1.0, 1.0);
            for (double slew : delay_grids[a].axis1)
                clock_to_output = std::max(clock_to_output, liberty::interpolate(table, slew, plan.constraint_load));
        }
    }
    if (!cell.constraints.empty() && !(clock_to_output > 0))
        throw std::runtime_error(cell.name + ": constraints need a measured clock-to-output delay");
    report["clock_to_output_ns"] = clock_to_output / ns;
    conditions.gap = std::max(plan.conditions.gap, clock_to_output);
    conditions.settle = 2 * clock_to_output;

    // constraint tables, every table refined in the same rounds
    struct TableOf {
        const Constraint* constraint;
        const ConstraintCase* entry;
        std::string name;
    };
    std::vector<TableOf> tables;
    std::vector<Grid> constraint_grids;
    for (const auto& constraint : cell.constraints)
        for (const auto& entry : constraint.cases) {
            tables.push_back({&constraint, &entry, constraint.pin + " " + constraint.timing_type + " " + entry.table});
            Grid grid{plan.constraint_slews, constraint.pulse() ? std::vector<double>{0.0} : plan.constraint_slews,
                      {}, {}};
            if (constraint.pulse())
                grid.most_points = plan.pulse_points;
            constraint_grids.push_back(grid);
        }
    std::vector<std::map<Coordinate, double>> first_of(tables.size()), second_of(tables.size());
    std::vector<nlohmann::json> points_report(tables.size(), nlohmann::json::array());
    std::vector<std::string> constraint_failures(tables.size());
    std::vector<int> transients_of(tables.size(), 0);
    {
        Stage stage("constraint", runner, report);
        Measure measure = [&](const std::vector<Request>& requests) {
            std::vector<ConstraintPoint> points;
            std::vector<spice::Point> decks;
            for (const auto& request : requests) {
                const TableOf& table = tables[request.grid];
                const bool pulse = table.constraint->pulse();
                auto [related, constrained] = request.at;
                ConstraintPoint point;
                point.key = key_of(fmt::format("constraint/{}/{}/{}{}", table.constraint->pin,
                                               table.constraint->timing_type, table.entry->table,
                                               request.check ? "/check" : ""),
                                   related, constrained, ns);
                point.constraint = table.constraint;
                point.entry = table.entry;
                point.related_slew = related;
                point.constrained_slew = pulse ? related : constrained;
                point.both = !request.check;
                size_bracket(point, clock_to_output);
                if (auto guess = along_line(point.both ? first_of[request.grid] : second_of[request.grid], request.at);
                    guess && *guess - plan.limits.warm_half_width > point.fail_end &&
                    *guess + plan.limits.warm_half_width < point.pass_end)
                    point.guess = guess;
                if (auto second = along_line(second_of[request.grid], request.at); point.guess && point.both && second &&
                                                                                  *second + plan.limits.warm_half_width < point.pass_end)
                    point.second_guess = second;
                points.push_back(point);
                decks.push_back(constraint_point(point, conditions, plan.limits, plan.constraint_load));
            }
            auto results = runner.run(deck, decks);

            // a warm start that did not bracket is searched again from the cold bracket
            std::vector<std::size_t> again;
            std::vector<spice::Point> cold;
            for (std::size_t i = 0; i < points.size(); ++i)
                if (results[i].ok && !results[i].pass && points[i].guess) {
                    points[i].guess.reset();
                    points[i].second_guess.reset();
                    points[i].key += "/cold";
                    again.push_back(i);
                    cold.push_back(constraint_point(points[i], conditions, plan.limits, plan.constraint_load));
                }
            std::vector<bool> retried(points.size(), false);
            if (!cold.empty()) {
                auto rerun = runner.run(deck, cold);
                for (std::size_t k = 0; k < again.size(); ++k) {
                    // the warm attempt's transients count towards its table too
                    transients_of[requests[again[k]].grid] += results[again[k]].transients;
                    results[again[k]] = rerun[k];
                    retried[again[k]] = true;
                }
            }

            std::vector<std::vector<double>> values;
            for (std::size_t i = 0; i < points.size(); ++i) {
                const Request& request = requests[i];
                transients_of[request.grid] += results[i].transients;
                try {
                    ConstraintValue value = read_constraint(points[i], results[i], plan.limits);
                    if (value.both)
                        first_of[request.grid][request.at] = value.pass_fail;
                    second_of[request.grid][request.at] = value.second;
                    nlohmann::json entry = {{"related_slew_ns", request.at.first / ns},
                                            {"constrained_slew_ns", points[i].constrained_slew / ns},
                                            {"midpoint_check", request.check},
                                            {"second_ns", value.second / ns},
                                            {"second_criterion", value.pushout ? "push-out" : "glitch"},
                                            {"value_ns", value.value / ns},
                                            {"reference_delay_ns", value.reference_delay / ns},
                                            {"ramp_limited", value.ramp_limited},
                                            {"warm", points[i].guess.has_value()},
                                            {"retried_cold", retried[i]},
                                            {"transients", value.trials}};
                    entry["pass_fail_ns"] = value.both ? nlohmann::json(value.pass_fail / ns) : nlohmann::json();
                    points_report[request.grid].push_back(entry);
                    values.push_back({value.value});
                } catch (const std::exception& error) {
                    if (constraint_failures[request.grid].empty())
                        constraint_failures[request.grid] = error.what();
                    constraint_grids[request.grid].failed = true;
                    values.push_back({0.0});
                }
            }
            return values;
        };
        auto refinements = refine(constraint_grids, measure, plan.constraint_rule);

        for (std::size_t t = 0; t < tables.size(); ++t) {
            const TableOf& table = tables[t];
            const Grid& grid = constraint_grids[t];
            const Refinement& refinement = refinements[t];
            nlohmann::json table_report = refinement_report(refinement, {table.entry->table}, grid);
            table_report["searches"] = points_report[t];
            table_report["transients"] = transients_of[t];
            double remaining = refinement.worst.empty()
                                   ? 0.0
                                   : std::fabs(refinement.worst[0].simulated - refinement.worst[0].interpolated);
            table_report["worst_midpoint_error_ps"] = remaining / 1e-12;
            report["constraints"][table.name] = table_report;
            std::cout << fmt::format("constraint {}: grid {}x{}, {} points and {} midpoints, {} transients, "
                                     "worst midpoint {:.2f} ps{}",
                                     table.name, grid.axis1.size(), grid.axis2.size(), refinement.points,
                                     refinement.checks, transients_of[t], remaining / 1e-12,
                                     refinement.capped ? ", capped" : "")
                      << std::endl;

            std::string failure = constraint_failures[t];
            if (failure.empty() && remaining > plan.midpoint_bound)
                failure = fmt::format("a midpoint lies {:.2f} ps from the table, over the {:.1f} ps bound",
                                      remaining / 1e-12, plan.midpoint_bound / 1e-12);
            if (!failure.empty()) {
                report["missing"].push_back({{"constraint", table.name}, {"error", failure}});
                std::cerr << "constraint " << table.name << " left out: " << failure << std::endl;
                continue;
            }
            const bool pulse = table.constraint->pulse();
            liberty::Table lookup = to_table(grid, 0, !pulse, "related_pin_transition", "constrained_pin_transition",
                                             ns, ns, ns);
            auto& pin = pin_of(table.constraint->pin);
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
            found->tables[table.entry->table] = lookup;
        }
    }
    return result;
}

}
