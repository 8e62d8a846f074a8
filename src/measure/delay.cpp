#include "measure/delay.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <stdexcept>

namespace ebbage::measure {

using spice::seconds;

double settle_for_load(double load_farad) { return 0.6e-9 + 25e3 * load_farad; }

spice::Point delay_point(const DelayPoint& point, const Conditions& conditions, const std::filesystem::path& decks) {
    // every edge before the related one waits for the loaded output to settle
    Conditions sized = conditions;
    sized.settle = settle_for_load(point.load);
    sized.gap = std::max(conditions.gap, sized.settle);
    Layout layout = lay_out(point.entry->stimulus, sized, point.slew, point.slew);
    const PlacedStep& related = layout.steps.at(layout.related);
    const double vdd = conditions.vdd;
    const bool rise = point.entry->output_edge == Edge::rise;

    std::string text = spice::render(
        spice::read_template(decks / "delay.sp"),
        {{"key", point.key},
         {"sources", spice::without_final_newline(alter_sources(layout, conditions))},
         {"load", fmt::format("{:g}", point.load)},
         {"step", seconds(conditions.step)},
         {"stop", seconds(layout.tstop)},
         {"input", node_name(related.step.pin)},
         {"output", node_name(point.arc->pin)},
         {"input_edge", edge_name(related.step.edge)},
         {"output_edge", edge_name(point.entry->output_edge)},
         {"td", seconds(related.time - related.ramp / 2)},
         {"level_50", fmt::format("{:g}", vdd / 2)},
         {"level_20", fmt::format("{:g}", 0.2 * vdd)},
         {"level_80", fmt::format("{:g}", 0.8 * vdd)},
         {"end_at", seconds(layout.tstop - conditions.step)},
         {"settled", rise ? fmt::format("ge {:g}", 0.9 * vdd) : fmt::format("le {:g}", 0.1 * vdd)}});
    return {point.key, text};
}

DelayValue read_delay(const DelayPoint& point, const spice::PointResult& result) {
    if (!result.ok)
        throw std::runtime_error(point.key + ": " + result.error);
    if (!result.pass)
        throw std::runtime_error(point.key + ": the output did not reach its level within the window");
    for (const char* name : {"delay", "slew"})
        if (!result.values.count(name))
            throw std::runtime_error(point.key + ": result has no " + name);
    DelayValue value{result.values.at("delay"), result.values.at("slew")};
    if (!(value.transition > 0))
        throw std::runtime_error(point.key + ": transition is not positive");
    return value;
}

DelayValue slowest(const std::vector<DelayValue>& values) {
    if (values.empty())
        throw std::invalid_argument("no side state to choose from");
    DelayValue out = values.front();
    for (const auto& value : values) {
        out.delay = std::max(out.delay, value.delay);
        out.transition = std::max(out.transition, value.transition);
    }
    return out;
}

}
