#include "measure/capacitance.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <stdexcept>

namespace ebbage::measure {

using spice::seconds;

spice::Point capacitance_point(const CapacitancePoint& point, const Conditions& conditions) {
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
    auto window = [&](const PlacedStep& step) {
        return fmt::format("from={} to={}", seconds(step.time - ramp / 2 - 1e-12),
                           seconds(step.time + ramp / 2 + conditions.gap / 2));
    };

    std::string text = fmt::format("* capacitance {}\n", point.key);
    text += alter_sources(layout, conditions);
    text += fmt::format("echo \"ebb begin {}#run\"\n", point.key);
    text += fmt::format("tran {} {}\n", seconds(conditions.step), seconds(layout.tstop));
    text += "let s_first = -1\nlet s_second = -1\n";
    text += fmt::format("meas tran s_first integ i({}) {}\n", source_name(pin), window(layout.steps[0]));
    text += fmt::format("meas tran s_second integ i({}) {}\n", source_name(pin), window(layout.steps[1]));
    text += "setplot const\nlet first = tran1.s_first\nlet second = tran1.s_second\ndestroy all\n";
    text += fmt::format("let c_first = abs(first) / {0:g}\nlet c_second = abs(second) / {0:g}\n", conditions.vdd);
    text += "let ok = (abs(first) lt 1e-6) and (abs(second) lt 1e-6)\n";
    const std::string values = level ? "fall=$&c_first rise=$&c_second" : "rise=$&c_first fall=$&c_second";
    text += single_run_verdict(point.key, values);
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
