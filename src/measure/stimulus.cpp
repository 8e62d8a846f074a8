#include "measure/stimulus.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <optional>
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
               double constrained_slew, std::optional<std::pair<double, double>> range, double quiet) {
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

    // room that the constrained ramp may take beyond the related ramp on either side, for an
    // offset anywhere in the range
    layout.overhang = (constrained_ramp - related_ramp) / 2;
    if (constrained >= 0 && range) {
        for (double x : {range->first, range->second}) {
            layout.room_before = std::max(layout.room_before, -layout.sign * x + layout.overhang);
            layout.room_after = std::max(layout.room_after, layout.sign * x + layout.overhang);
        }
    }
    const double before = layout.room_before;
    const double after = layout.room_after;

    // The circuit starts from its operating point, so the first edge needs no gap before it and
    // starts four time steps in. A gap there cost every transient its length and moved no value.
    layout.lead = 4 * conditions.step;
    double time = layout.lead;
    double previous_ramp = 0.0;
    bool after_related = false;
    for (std::size_t i = 0; i < stimulus.steps.size(); ++i) {
        const Step& step = stimulus.steps[i];
        if (static_cast<int>(i) == constrained)
            continue;
        double ramp = step.related ? related_ramp : sharp;
        double gap = conditions.gap + (previous_ramp + ramp) / 2;
        if (step.related)
            gap += before + quiet;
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

namespace {

// One time point of a waveform: a fixed time, or an expression that a let line sets in the
// pin's vector.
struct TimePoint {
    std::string fixed;
    std::string expression;
};

// Control lines that set each pin's source to its waveform, given the time points of every edge.
std::string waveforms(const Layout& layout, const Conditions& conditions,
                      const std::function<std::pair<TimePoint, TimePoint>(std::size_t)>& times_of,
                      const std::string& end_mark = "") {
    std::string out;
    for (const auto& [pin, level] : layout.start) {
        // edges of this pin in time order; the constrained one sorts by its slot in the stimulus
        std::vector<std::size_t> edges;
        for (std::size_t i = 0; i < layout.steps.size(); ++i)
            if (layout.steps[i].step.pin == pin)
                edges.push_back(i);
        std::sort(edges.begin(), edges.end(),
                  [&](std::size_t a, std::size_t b) { return layout.steps[a].order < layout.steps[b].order; });

        // times that a let line sets go in as elements of a vector, because $& would round them
        // to the six digits that ngspice prints
        double value = level ? conditions.vdd : 0.0;
        std::vector<std::string> points{"0", fmt::format("{:g}", value)};
        std::vector<std::pair<std::size_t, std::string>> slots;
        for (std::size_t i : edges) {
            double to = layout.steps[i].step.edge == Edge::rise ? conditions.vdd : 0.0;
            auto [start, end] = times_of(i);
            for (const auto& [time, level_there] : {std::pair{start, value}, std::pair{end, to}}) {
                if (!time.expression.empty())
                    slots.emplace_back(points.size(), time.expression);
                points.push_back(time.expression.empty() ? time.fixed : "0");
                points.push_back(fmt::format("{:g}", level_there));
            }
            value = to;
        }
        if (!end_mark.empty() && layout.constrained >= 0 && layout.steps[layout.constrained].step.pin == pin) {
            slots.emplace_back(points.size(), end_mark);
            points.push_back("0");
            points.push_back(fmt::format("{:g}", value));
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
        for (const auto& [index, expression] : slots)
            out += fmt::format("let {}[{}] = {}\n", vector, index, expression);
        out += fmt::format("alter @{}[pwl] = {}\n", source_name(pin), vector);
    }
    return out + pick_sources(conditions, layout.picks);
}

}

std::string pick_source(std::size_t index, int level) { return fmt::format("vpick{}_{}", index, level); }

std::string pick_sources(const Conditions& conditions, const std::map<std::string, int>& picks) {
    for (const auto& [net, level] : picks)
        if (std::find(conditions.storage.begin(), conditions.storage.end(), net) == conditions.storage.end() ||
            (level != 0 && level != 1))
            throw std::invalid_argument("no pick source for storage net " + net + " at level " + std::to_string(level));
    std::string out;
    for (std::size_t i = 0; i < conditions.storage.size(); ++i) {
        auto picked = picks.find(conditions.storage[i]);
        for (int level : {0, 1}) {
            const bool closed = picked != picks.end() && picked->second == level;
            out += fmt::format("alter @{}[pwl] = [ 0 {} {} 0 ]\n", pick_source(i, level), closed ? 1 : 0,
                               closed ? seconds(conditions.step) : "1");
        }
    }
    return out;
}

std::string alter_sources(const Layout& layout, const Conditions& conditions) {
    if (layout.constrained >= 0)
        throw std::invalid_argument("a layout with a constrained edge takes its sources trial by trial");
    return waveforms(layout, conditions, [&](std::size_t i) {
        const PlacedStep& edge = layout.steps[i];
        return std::pair{TimePoint{seconds(on_femtoseconds(edge.time - edge.ramp / 2)), ""},
                         TimePoint{seconds(on_femtoseconds(edge.time + edge.ramp / 2)), ""}};
    });
}

std::string trial_sources(const Layout& layout, const Conditions& conditions) {
    if (layout.constrained < 0)
        throw std::invalid_argument("a trial needs a layout with a constrained edge");
    return waveforms(layout, conditions, [&](std::size_t i) {
        const PlacedStep& edge = layout.steps[i];
        if (static_cast<int>(i) == layout.constrained)
            return std::pair{TimePoint{"", "te0"}, TimePoint{"", "te1"}};
        const int index = static_cast<int>(i);
        std::string shift = index < layout.related   ? ""
                            : index == layout.related ? "shift_before"
                                                      : "shift_before + shift_after";
        auto point = [&](double time) {
            const std::string fixed = seconds(on_femtoseconds(time));
            // on the 1 fs grid of the other sources, since breakpoints a fraction of a
            // femtosecond apart stop the transient
            return shift.empty() ? TimePoint{fixed, ""}
                                 : TimePoint{"", fmt::format("floor(({} + {}) * 1e15 + 0.5) / 1e15", fixed, shift)};
        };
        return std::pair{point(edge.time - edge.ramp / 2), point(edge.time + edge.ramp / 2)};
    },
                     // Where steps of the full size run onto the end of the window, float rounding can
                     // leave a last step of 1e-23 s, which stops the transient with "Timestep too small".
                     // A breakpoint half a step before the end, where the constrained pin's waveform
                     // holds its level, lets the last step end on the window's end.
                     fmt::format("stop - {}", seconds(conditions.step / 2)));
}

}
