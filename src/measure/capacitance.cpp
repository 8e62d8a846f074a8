#include "measure/capacitance.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <stdexcept>

namespace ebbage::measure {

using spice::seconds;

spice::Point capacitance_point(const CapacitancePoint& point, const Conditions& conditions,
                               const std::filesystem::path& decks) {
    const std::string& pin = point.entry->pin;
    Stimulus stimulus;
    stimulus.start = point.entry->start;
    int level = stimulus.start.at(pin);
    Edge first = level ? Edge::fall : Edge::rise;
    Edge second = level ? Edge::rise : Edge::fall;
    stimulus.steps.push_back({pin, first, true, false});
    stimulus.steps.push_back({pin, second, false, false});

    Conditions sized = conditions;
    sized.sharp_slew = point.slew;
    Layout layout = lay_out(stimulus, sized, point.slew, point.slew);
    const double ramp = ramp_of(point.slew);
    auto from = [&](const PlacedStep& step) { return seconds(step.time - ramp / 2 - 1e-12); };
    auto to = [&](const PlacedStep& step) { return seconds(step.time + ramp / 2 + conditions.gap / 2); };

    std::string text = spice::render(spice::read_template(decks / "capacitance.sp"),
                                     {{"key", point.key},
                                      {"sources", spice::without_final_newline(alter_sources(layout, conditions))},
                                      {"load", fmt::format("{:g}", point.load)},
                                      {"step", seconds(conditions.step)},
                                      {"stop", seconds(layout.tstop)},
                                      {"source", source_name(pin)},
                                      {"first_from", from(layout.steps[0])},
                                      {"first_to", to(layout.steps[0])},
                                      {"second_from", from(layout.steps[1])},
                                      {"second_to", to(layout.steps[1])},
                                      {"vdd", fmt::format("{:g}", conditions.vdd)},
                                      {"first_edge", edge_name(first)},
                                      {"second_edge", edge_name(second)}});
    return {point.key, text};
}

CapacitanceValue read_capacitance(const CapacitancePoint& point, const spice::PointResult& result) {
    if (!result.ok)
        throw std::runtime_error(point.key + ": " + result.error);
    if (!result.pass || !result.values.count("rise") || !result.values.count("fall"))
        throw std::runtime_error(point.key + ": no charge was measured");
    CapacitanceValue value{result.values.at("rise"), result.values.at("fall")};
    if (!(value.rise > 0) || !(value.fall > 0))
        throw std::runtime_error(point.key + ": capacitance is not positive");
    return value;
}

}
