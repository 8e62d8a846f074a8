#include "measure/characterise.h"

#include "liberty/kit.h"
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

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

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
        sources += fmt::format("{} {} 0 pwl(0 0 1 0)\n", source_name(input), lower(input));
    auto outputs = cell.outputs();
    for (std::size_t i = 0; i < outputs.size(); ++i)
        loads += fmt::format("{} {} 0 {:g}\n", i == 0 ? "cload" : "cload_" + lower(outputs[i]), lower(outputs[i]),
                             plan.constraint_load);
    for (const auto& port : subckt.ports) {
        std::string net = lower(port);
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
                                      {"options", "method=gear"},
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

    // delay and transition tables
    double clock_to_output = 0.0;
    for (const auto& arc : cell.arcs) {
        const std::string name = arc.related_pin + "->" + arc.pin + " " + arc.timing_type;
        Stage stage("delay " + name, runner, report);
        std::vector<Edge> edges;
        for (const auto& entry : arc.cases)
            if (std::find(edges.begin(), edges.end(), entry.output_edge) == edges.end())
                edges.push_back(entry.output_edge);
        std::vector<std::string> names;
        for (Edge edge : edges) {
            names.push_back(edge == Edge::rise ? "cell_rise" : "cell_fall");
            names.push_back(edge == Edge::rise ? "rise_transition" : "fall_transition");
        }

        Measure measure = [&](const std::vector<Coordinate>& at) {
            std::vector<DelayPoint> points;
            std::vector<spice::Point> decks;
            for (const auto& [slew, load] : at)
                for (std::size_t c = 0; c < arc.cases.size(); ++c) {
                    DelayPoint point{key_of(fmt::format("delay/{}/{}/{}", arc.related_pin, arc.pin, c), slew, load, pf),
                                     &arc, &arc.cases[c], slew, load};
                    points.push_back(point);
                    decks.push_back(delay_point(point, conditions));
                }
            auto results = runner.run(deck, decks);
            std::vector<std::vector<double>> values;
            std::size_t index = 0;
            for (std::size_t i = 0; i < at.size(); ++i) {
                std::map<Edge, std::vector<DelayValue>> by_edge;
                for (std::size_t c = 0; c < arc.cases.size(); ++c, ++index)
                    by_edge[arc.cases[c].output_edge].push_back(read_delay(points[index], results[index]));
                std::vector<double> row;
                for (Edge edge : edges) {
                    DelayValue value = slowest(by_edge[edge]);
                    row.push_back(value.delay);
                    row.push_back(value.transition);
                }
                values.push_back(row);
            }
            return values;
        };

        Grid grid{plan.delay_slews, plan.delay_loads, {}};
        try {
            Refinement refinement = refine(grid, measure, plan.delay_rule);
            report["arcs"][name] = refinement_report(refinement, names, grid);
            std::cout << fmt::format("arc {}: grid {}x{}, {} points in {} rounds{}", name, grid.axis1.size(),
                                     grid.axis2.size(), refinement.points, refinement.rounds,
                                     refinement.capped ? ", capped" : "")
                      << std::endl;
            liberty::Timing timing;
            timing.related_pin = arc.related_pin;
            timing.timing_type = arc.timing_type;
            timing.timing_sense = arc.timing_sense;
            for (std::size_t t = 0; t < names.size(); ++t)
                timing.tables[names[t]] = to_table(grid, t, true, "input_net_transition",
                                                   "total_output_net_capacitance", ns, pf, ns);
            pin_of(arc.pin).timings.push_back(timing);
            if (pin_of(arc.related_pin).clock)
                for (std::size_t t = 0; t < names.size(); t += 2)
                    for (double value : grid_table(grid, t))
                        clock_to_output = std::max(clock_to_output, value);
        } catch (const std::exception& error) {
            report["missing"].push_back({{"arc", name}, {"error", error.what()}});
            std::cerr << "arc " << name << " left out: " << error.what() << std::endl;
        }
    }
    if (!cell.constraints.empty() && !(clock_to_output > 0))
        throw std::runtime_error(cell.name + ": constraints need a measured clock-to-output delay");
    report["clock_to_output_max_ns"] = clock_to_output / ns;

    // constraints, sized from the clock-to-output delay at the smallest load
    double sizing_delay = clock_to_output;
    for (const auto& constraint : cell.constraints) {
        for (const auto& entry : constraint.cases) {
            const std::string name = constraint.pin + " " + constraint.timing_type + " " + entry.table;
            Stage stage("constraint " + name, runner, report);
            const bool pulse = constraint.pulse();
            std::map<Coordinate, double> first_of;
            Grid grid{plan.constraint_slews, pulse ? std::vector<double>{0.0} : plan.constraint_slews, {}};
            nlohmann::json points_report = nlohmann::json::array();

            Measure measure = [&](const std::vector<Coordinate>& at) {
                std::vector<ConstraintPoint> points;
                std::vector<spice::Point> decks;
                for (const auto& [related, constrained] : at) {
                    ConstraintPoint point;
                    point.key = key_of(fmt::format("constraint/{}/{}/{}", constraint.pin, constraint.timing_type,
                                                   entry.table),
                                       related, constrained, ns);
                    point.constraint = &constraint;
                    point.entry = &entry;
                    point.related_slew = related;
                    point.constrained_slew = pulse ? related : constrained;
                    size_bracket(point, sizing_delay);
                    if (auto guess = along_line(first_of, {related, constrained});
                        guess && *guess - plan.limits.warm_half_width > point.fail_end &&
                        *guess + plan.limits.warm_half_width < point.pass_end)
                        point.guess = guess;
                    points.push_back(point);
                    decks.push_back(constraint_point(point, conditions, plan.limits, plan.constraint_load));
                }
                auto results = runner.run(deck, decks);
                std::vector<std::vector<double>> values;
                for (std::size_t i = 0; i < points.size(); ++i) {
                    ConstraintValue value = read_constraint(points[i], results[i], plan.limits);
                    first_of[at[i]] = value.pass_fail;
                    points_report.push_back({{"related_slew_ns", at[i].first / ns},
                                             {"constrained_slew_ns", points[i].constrained_slew / ns},
                                             {"pass_fail_ns", value.pass_fail / ns},
                                             {"second_ns", value.second / ns},
                                             {"second_criterion", value.pushout ? "push-out" : "glitch"},
                                             {"value_ns", value.value / ns},
                                             {"reference_delay_ns", value.reference_delay / ns},
                                             {"ramp_limited", value.ramp_limited},
                                             {"warm", points[i].guess.has_value()},
                                             {"transients", value.trials}});
                    values.push_back({value.value});
                }
                return values;
            };

            try {
                Refinement refinement = refine(grid, measure, plan.constraint_rule);
                nlohmann::json table_report = refinement_report(refinement, {entry.table}, grid);
                table_report["points"] = points_report;
                double remaining = refinement.worst.empty()
                                       ? 0.0
                                       : std::fabs(refinement.worst[0].simulated - refinement.worst[0].interpolated);
                table_report["worst_midpoint_error_ps"] = remaining / 1e-12;
                report["constraints"][name] = table_report;
                std::cout << fmt::format("constraint {}: grid {}x{}, {} points, worst midpoint {:.2f} ps{}", name,
                                         grid.axis1.size(), grid.axis2.size(), refinement.points, remaining / 1e-12,
                                         refinement.capped ? ", capped" : "")
                          << std::endl;
                if (remaining > plan.midpoint_bound)
                    throw std::runtime_error(fmt::format("a midpoint lies {:.2f} ps from the table, over the {:.1f} ps bound",
                                                         remaining / 1e-12, plan.midpoint_bound / 1e-12));
                liberty::Table table = to_table(grid, 0, !pulse, "related_pin_transition",
                                                "constrained_pin_transition", ns, ns, ns);
                auto& pin = pin_of(constraint.pin);
                auto found = std::find_if(pin.timings.begin(), pin.timings.end(), [&](const liberty::Timing& t) {
                    return t.timing_type == constraint.timing_type && t.related_pin == constraint.related_pin;
                });
                if (found == pin.timings.end()) {
                    liberty::Timing timing;
                    timing.related_pin = constraint.related_pin;
                    timing.timing_type = constraint.timing_type;
                    pin.timings.push_back(timing);
                    found = std::prev(pin.timings.end());
                }
                found->tables[entry.table] = table;
            } catch (const std::exception& error) {
                report["missing"].push_back({{"constraint", name}, {"error", error.what()}});
                std::cerr << "constraint " << name << " left out: " << error.what() << std::endl;
            }
        }
    }
    return result;
}

}
