#include "measure/delay.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <stdexcept>

namespace ebbage::measure {

using spice::seconds;

double settle_for_load(double load_farad) { return 0.6e-9 + 25e3 * load_farad; }

spice::Point delay_point(const DelayPoint& point, const Conditions& conditions) {
    // every edge before the related one waits for the loaded output to settle
    Conditions sized = conditions;
    sized.settle = settle_for_load(point.load);
    sized.gap = std::max(conditions.gap, sized.settle);
    Layout layout = lay_out(point.entry->stimulus, sized, point.slew, point.slew);
    const PlacedStep& related = layout.steps.at(layout.related);
    const double vdd = conditions.vdd;
    const std::string in = "v(" + node_name(related.step.pin) + ")";
    const std::string out = "v(" + node_name(point.arc->pin) + ")";
    const std::string in_edge = edge_name(related.step.edge);
    const std::string out_edge = edge_name(point.entry->output_edge);
    const std::string td = seconds(related.time - related.ramp / 2);
    const bool rise = point.entry->output_edge == Edge::rise;

    std::string text = fmt::format("* delay {}\n", point.key);
    text += alter_sources(layout, conditions);
    text += fmt::format("alter @cload[capacitance] = {:g}\n", point.load);
    text += fmt::format("echo \"ebb begin {}#run\"\n", point.key);
    text += fmt::format("tran {} {}\n", seconds(conditions.step), seconds(layout.tstop));
    text += "let s_delay = -1\nlet s_low = -1\nlet s_high = -1\nlet s_end = -1\n";
    text += fmt::format("meas tran s_delay trig {} val={:g} td={} {}=1 targ {} val={:g} td={} {}=1\n", in, vdd / 2,
                        td, in_edge, out, vdd / 2, td, out_edge);
    text += fmt::format("meas tran s_low when {}={:g} td={} {}=1\n", out, 0.2 * vdd, td, out_edge);
    text += fmt::format("meas tran s_high when {}={:g} td={} {}=1\n", out, 0.8 * vdd, td, out_edge);
    text += fmt::format("meas tran s_end find {} at={}\n", out, seconds(layout.tstop - conditions.step));
    text += "setplot const\nlet delay = tran1.s_delay\nlet low = tran1.s_low\nlet high = tran1.s_high\n"
            "let end = tran1.s_end\ndestroy all\n";
    text += "let slew = abs(high - low)\n";
    text += fmt::format("let ok = (delay gt -0.5) and (low gt 0) and (high gt 0) and (end gt -0.5) and (end {} {:g})\n",
                        rise ? "ge" : "le", rise ? 0.9 * vdd : 0.1 * vdd);
    const std::string values = "delay=$&delay slew=$&slew";
    text += single_run_verdict(point.key, values);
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
