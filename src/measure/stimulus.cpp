#include "measure/stimulus.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ebbage::measure {

using spice::seconds;

double ramp_of(double slew) { return slew / 0.6; }

double on_femtoseconds(double time) { return std::round(time * 1e15) / 1e15; }

std::string node_name(const std::string& pin) {
    std::string name = pin;
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    return name;
}

std::string source_name(const std::string& pin) { return "vin_" + node_name(pin); }

Layout lay_out(const Stimulus& stimulus, const Conditions& conditions, double related_slew,
               double constrained_slew, double lowest, double highest) {
    Layout layout;
    layout.start = stimulus.start;
    const double sharp = ramp_of(conditions.sharp_slew);
    const double related_ramp = ramp_of(related_slew);
    const double constrained_ramp = ramp_of(constrained_slew);

    int related = -1, constrained = -1;
    for (std::size_t i = 0; i < stimulus.steps.size(); ++i) {
        if (stimulus.steps[i].related)
            related = static_cast<int>(i);
        if (stimulus.steps[i].constrained)
            constrained = static_cast<int>(i);
    }
    if (related < 0)
        throw std::runtime_error("a stimulus has no related step");
    layout.sign = constrained < 0 ? 0 : (constrained < related ? -1 : 1);

    // room that the constrained edge may take on either side of the related edge
    double before = 0.0, after = 0.0;
    if (constrained >= 0) {
        double first = layout.sign * lowest, second = layout.sign * highest;
        before = std::max(0.0, -std::min(first, second)) + constrained_ramp;
        after = std::max(0.0, std::max(first, second)) + constrained_ramp;
    }

    double time = conditions.gap;
    double previous_ramp = 0.0;
    bool after_related = false;
    for (std::size_t i = 0; i < stimulus.steps.size(); ++i) {
        const Step& step = stimulus.steps[i];
        if (static_cast<int>(i) == constrained)
            continue;
        double ramp = step.related ? related_ramp : sharp;
        double gap = conditions.gap + (previous_ramp + ramp) / 2;
        if (step.related)
            gap += before;
        if (after_related)
            gap += after;
        time += layout.steps.empty() ? ramp / 2 + (step.related ? before : 0.0) : gap;
        after_related = step.related;
        layout.steps.push_back({step, time, ramp, i});
        if (step.related)
            layout.related = static_cast<int>(layout.steps.size()) - 1;
        previous_ramp = ramp;
    }
    double end = layout.steps.back().time + layout.steps.back().ramp / 2;
    if (constrained >= 0) {
        layout.steps.push_back({stimulus.steps[constrained], 0.0, constrained_ramp, static_cast<std::size_t>(constrained)});
        layout.constrained = static_cast<int>(layout.steps.size()) - 1;
        if (after_related)
            end += after;
    }
    layout.tstop = end + conditions.settle;
    const PlacedStep& anchor = layout.steps[layout.related];
    layout.observe_from = anchor.time - anchor.ramp / 2 - before;
    return layout;
}

std::string alter_sources(const Layout& layout, const Conditions& conditions, bool constrained_only,
                          bool skip_constrained) {
    std::string pin_of_constrained =
        layout.constrained >= 0 ? layout.steps[layout.constrained].step.pin : std::string();
    std::string out;
    for (const auto& [pin, level] : layout.start) {
        bool holds_constrained = pin == pin_of_constrained;
        if (constrained_only && !holds_constrained)
            continue;
        if (skip_constrained && holds_constrained)
            continue;

        // edges of this pin in time order; the constrained one sorts by its slot in the stimulus
        std::vector<const PlacedStep*> edges;
        for (const auto& placed : layout.steps)
            if (placed.step.pin == pin)
                edges.push_back(&placed);
        std::sort(edges.begin(), edges.end(),
                  [](const PlacedStep* a, const PlacedStep* b) { return a->order < b->order; });

        // the constrained edge's times are set as elements of a vector, because $& would round
        // them to the six digits that ngspice prints
        double value = level ? conditions.vdd : 0.0;
        std::vector<std::string> points{"0", fmt::format("{:g}", value)};
        std::vector<std::pair<std::size_t, std::string>> slots;
        for (const PlacedStep* edge : edges) {
            double to = edge->step.edge == Edge::rise ? conditions.vdd : 0.0;
            if (edge->step.constrained) {
                slots.emplace_back(points.size(), "te0");
                slots.emplace_back(points.size() + 2, "te1");
                points.insert(points.end(), {"0", fmt::format("{:g}", value), "0", fmt::format("{:g}", to)});
            } else {
                points.insert(points.end(), {seconds(on_femtoseconds(edge->time - edge->ramp / 2)),
                                             fmt::format("{:g}", value),
                                             seconds(on_femtoseconds(edge->time + edge->ramp / 2)),
                                             fmt::format("{:g}", to)});
            }
            value = to;
        }
        std::string joined;
        for (const auto& point : points)
            joined += (joined.empty() ? "" : " ") + point;
        if (slots.empty()) {
            out += fmt::format("alter @{}[pwl] = [ {} ]\n", source_name(pin), joined);
            continue;
        }
        const std::string vector = "pwl_" + node_name(pin);
        out += fmt::format("compose {} values {}\n", vector, joined);
        for (const auto& [index, name] : slots)
            out += fmt::format("let {}[{}] = {}\n", vector, index, name);
        out += fmt::format("alter @{}[pwl] = {}\n", source_name(pin), vector);
    }
    return out;
}

}
