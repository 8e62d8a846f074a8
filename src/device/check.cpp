#include "device/check.h"

#include "device/threshold.h"
#include "netlist/degrade.h"
#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <tuple>
#include <set>
#include <stdexcept>

namespace fs = std::filesystem;

namespace ebbage::device {

namespace {

constexpr double unused_width = 0.42;
constexpr double rail_tolerance = 1e-6;

struct SweepPoint {
    netlist::DeviceClass kind;
    std::size_t vds;
    std::size_t temperature;
    std::size_t offset;
};

std::string class_name(netlist::DeviceClass kind)
{
    return kind == netlist::DeviceClass::nmos ? "nmos" : "pmos";
}

std::string number(double value)
{
    return fmt::format("{:g}", value);
}

void require_plan(const CheckPlan& plan)
{
    if (plan.transistors.empty()) {
        throw std::runtime_error("device check has no transistors");
    }
    if (plan.vds.empty() || plan.temperatures.empty() || plan.offsets.empty()) {
        throw std::runtime_error("device check needs at least one |Vds|, temperature and offset");
    }
    if (plan.offsets.front() != 0.0) {
        throw std::runtime_error(fmt::format("the first offset is the reference and must be 0, not {}",
                                             plan.offsets.front()));
    }
    if (!(plan.vdd > 0.0) || !(plan.l > 0.0) || !(plan.tolerance > 0.0)) {
        throw std::runtime_error("supply, L and tolerance must be above zero");
    }
    for (const double vds : plan.vds) {
        if (!(vds > 0.0) || vds > plan.vdd) {
            throw std::runtime_error(fmt::format("|Vds| {} V is not between 0 and the supply", vds));
        }
    }
    if (!fs::is_regular_file(plan.models)) {
        throw std::runtime_error("model library " + plan.models.string() + " is missing");
    }
}

std::string file_name(const CheckPlan& plan, std::size_t transistor, std::size_t vds, std::size_t temperature,
                      std::size_t offset)
{
    const auto& t = plan.transistors[transistor];
    return fmt::format("{}_w{}_vds{}_t{}_offset{}mV.dat", t.model, number(t.w), number(plan.vds[vds]),
                       number(plan.temperatures[temperature]), number(plan.offsets[offset] * 1e3));
}

// Each transistor is the one device of its own subcircuit, degraded by the netlist writer, so the
// offsets reach it through the same source as in a characterised cell.
std::string testbench(const CheckPlan& plan, const std::string& text)
{
    std::string devices;
    for (std::size_t k = 0; k < plan.transistors.size(); ++k) {
        const auto& transistor = plan.transistors[k];
        const auto kind = netlist::classify(transistor.model);
        const std::string name = fmt::format("dut{}", k);
        const auto subckt = netlist::parse_subckt(fmt::format(".subckt {0} d g s b\nX{1} d g s b {2} w={3} l={4}\n"
                                                              ".ends {0}\n",
                                                              name, k, transistor.model, number(transistor.w),
                                                              number(plan.l)),
                                                  name);
        devices += fmt::format("\n* {} W {}\n", transistor.model, number(transistor.w));
        devices += netlist::write_degraded(subckt);
        if (kind == netlist::DeviceClass::nmos) {
            devices += fmt::format("vid{0} dn d{0} 0\nx{1} d{0} gn 0 0 {1}\n", k, name);
        } else {
            devices += fmt::format("vid{0} dp d{0} 0\nx{1} d{0} gp rail rail {1}\n", k, name);
        }
    }
    return spice::render(text, {{"process", plan.process},
                                {"models", plan.models.string()},
                                {"vdd", number(plan.vdd)},
                                {"devices", spice::without_final_newline(devices)}});
}

std::string sweep_control(const CheckPlan& plan, const std::string& text, const SweepPoint& point,
                          const std::string& key, const std::vector<std::pair<std::size_t, fs::path>>& files)
{
    const bool nmos = point.kind == netlist::DeviceClass::nmos;
    const double sign = nmos ? 1.0 : -1.0;
    std::string shifts, writes;
    for (const auto& [k, file] : files) {
        shifts += netlist::alter_shift(fmt::format("xdut{}", k), fmt::format("X{}", k), plan.offsets[point.offset]) +
                  "\n";
        writes += fmt::format("wrdata {} i(vid{})\n", file.string(), k);
    }
    return spice::render(text, {{"key", key},
                                {"temperature", number(plan.temperatures[point.temperature])},
                                {"drain_source", nmos ? "vdsn" : "vdsp"},
                                {"vds", number(sign * plan.vds[point.vds])},
                                {"shifts", spice::without_final_newline(shifts)},
                                {"gate_source", nmos ? "vgsn" : "vgsp"},
                                {"rail", number(sign * plan.vdd)},
                                {"step", number(sign * sweep_step)},
                                {"writes", spice::without_final_newline(writes)}});
}

void require_full_rail(const Sweep& sweep, double vdd, netlist::DeviceClass kind)
{
    const double end = kind == netlist::DeviceClass::nmos ? vdd : -vdd;
    const auto expected = static_cast<std::size_t>(std::lround(vdd / sweep_step)) + 1;
    if (sweep.vgs.size() != expected) {
        throw std::runtime_error(fmt::format("sweep has {} points, not {}", sweep.vgs.size(), expected));
    }
    if (std::fabs(sweep.vgs.front()) > rail_tolerance || std::fabs(sweep.vgs.back() - end) > rail_tolerance) {
        throw std::runtime_error(fmt::format("sweep runs from {} V to {} V, not from 0 to {} V", sweep.vgs.front(),
                                             sweep.vgs.back(), end));
    }
}

// A value that rounds to zero is written without its sign.
std::string millivolts(double volts, int decimals)
{
    const std::string text = fmt::format("{:.{}f}", volts * 1e3, decimals);
    return text.find_first_of("123456789") == std::string::npos && text.front() == '-' ? text.substr(1) : text;
}

std::string temperature_text(double temperature)
{
    return number(temperature) + (extrapolated(temperature) ? "*" : "");
}

}

const std::vector<std::string>& checked_models()
{
    static const std::vector<std::string> models = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
                                                    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"};
    return models;
}

std::vector<Transistor> transistors_of(const std::vector<netlist::Subckt>& cells)
{
    std::map<std::string, std::set<double>> widths;
    for (const auto& model : checked_models()) {
        widths[model];
    }
    for (const auto& cell : cells) {
        for (const auto& device : cell.devices) {
            const auto found = widths.find(device.model);
            if (found == widths.end()) {
                throw std::runtime_error(fmt::format("{}: device {} is a {}, which the device check does not cover",
                                                     cell.name, device.name, device.model));
            }
            // widths read as 420000u and as 0.42 meet on the same value
            found->second.insert(std::round(device.w * 1e6) / 1e6);
        }
    }

    std::vector<Transistor> transistors;
    for (const auto& model : checked_models()) {
        const auto& used = widths.at(model);
        if (used.empty()) {
            transistors.push_back({model, unused_width});
        }
        for (const double w : used) {
            transistors.push_back({model, w});
        }
    }
    return transistors;
}

bool extrapolated(double temperature)
{
    return temperature < -40.0 || temperature > 125.0;
}

double worst_shift_error(netlist::DeviceClass kind, const std::vector<double>& thresholds,
                         const std::vector<double>& offsets)
{
    if (thresholds.size() != offsets.size() || thresholds.empty()) {
        throw std::runtime_error(fmt::format("{} thresholds for {} offsets", thresholds.size(), offsets.size()));
    }
    const double sense = kind == netlist::DeviceClass::nmos ? 1.0 : -1.0;
    double worst = 0.0;
    for (std::size_t i = 1; i < thresholds.size(); ++i) {
        const double error = sense * (thresholds[i] - thresholds.front()) - offsets[i];
        if (std::fabs(error) > std::fabs(worst)) {
            worst = error;
        }
    }
    return worst;
}

bool CheckResult::passed() const
{
    return !rows.empty() && std::all_of(rows.begin(), rows.end(), [](const Row& row) { return row.pass; });
}

CheckResult run_check(const CheckPlan& plan, spice::RunOptions options)
{
    require_plan(plan);
    const std::string testbench_text = spice::read_template(plan.decks / "device.sp");
    const std::string sweep_text = spice::read_template(plan.decks / "device_sweep.sp");
    fs::create_directories(plan.output);
    const fs::path output = fs::absolute(plan.output);
    if (output.string().find_first_of(" \t") != std::string::npos) {
        throw std::runtime_error("ngspice cannot write sweep files to " + output.string() + ", which holds a blank");
    }

    std::map<netlist::DeviceClass, std::vector<std::size_t>> by_class;
    for (std::size_t k = 0; k < plan.transistors.size(); ++k) {
        by_class[netlist::classify(plan.transistors[k].model)].push_back(k);
    }

    // one point for each class, |Vds|, temperature and offset
    std::vector<spice::Point> points;
    std::map<std::tuple<netlist::DeviceClass, std::size_t, std::size_t, std::size_t>, std::size_t> point_of;
    for (std::size_t t = 0; t < plan.temperatures.size(); ++t) {
        for (const auto& [kind, members] : by_class) {
            for (std::size_t v = 0; v < plan.vds.size(); ++v) {
                for (std::size_t o = 0; o < plan.offsets.size(); ++o) {
                    const SweepPoint sweep{kind, v, t, o};
                    const std::string key = fmt::format("{}_vds{}_t{}_offset{}mV", class_name(kind),
                                                        number(plan.vds[v]), number(plan.temperatures[t]),
                                                        number(plan.offsets[o] * 1e3));
                    std::vector<std::pair<std::size_t, fs::path>> files;
                    for (const auto k : members) {
                        files.emplace_back(k, output / file_name(plan, k, v, t, o));
                        fs::remove(files.back().second);
                    }
                    point_of[{kind, v, t, o}] = points.size();
                    points.push_back({key, sweep_control(plan, sweep_text, sweep, key, files)});
                }
            }
        }
    }

    // A session takes whole temperatures where it can, there are never more sessions than
    // temperatures, and each session has a worker of its own, which loads the models once.
    const int temperatures = static_cast<int>(plan.temperatures.size());
    const int per_temperature = static_cast<int>(points.size()) / temperatures;
    options.use_cache = false;
    options.jobs = std::clamp(options.jobs, 1, temperatures);
    options.points_per_session = per_temperature * ((temperatures + options.jobs - 1) / options.jobs);
    options.batches_per_worker = 1;
    options.transients_per_load = options.points_per_session;
    spice::Runner runner(options);
    const auto results = runner.run({testbench(plan, testbench_text), ""}, points);

    CheckResult result;
    result.ngspice = runner.ngspice_version();
    result.sweeps = static_cast<int>(points.size());
    result.sessions = runner.stats().sessions;
    result.seconds = runner.stats().seconds;

    for (std::size_t k = 0; k < plan.transistors.size(); ++k) {
        const auto kind = netlist::classify(plan.transistors[k].model);
        for (std::size_t v = 0; v < plan.vds.size(); ++v) {
            for (std::size_t t = 0; t < plan.temperatures.size(); ++t) {
                Row row;
                row.transistor = plan.transistors[k];
                row.vds = plan.vds[v];
                row.temperature = plan.temperatures[t];
                row.extrapolated = extrapolated(row.temperature);
                for (std::size_t o = 0; o < plan.offsets.size() && row.error.empty(); ++o) {
                    const auto& point = results.at(point_of.at({kind, v, t, o}));
                    if (!point.ok) {
                        row.error = fmt::format("sweep {} failed, deck and log kept in {}: {}", point.key,
                                                (options.run_root / "failed").string(), point.error);
                        break;
                    }
                    const fs::path file = output / file_name(plan, k, v, t, o);
                    try {
                        const Sweep sweep = read_sweep(file);
                        require_full_rail(sweep, plan.vdd, kind);
                        row.thresholds.push_back(threshold(sweep, row.transistor.w, plan.l));
                    } catch (const std::exception& error) {
                        row.error = fmt::format("{}: {}", file.string(), error.what());
                    }
                }
                if (row.error.empty()) {
                    row.worst_error = worst_shift_error(kind, row.thresholds, plan.offsets);
                    row.pass = std::fabs(row.worst_error) <= plan.tolerance;
                }
                result.rows.push_back(std::move(row));
            }
        }
    }
    return result;
}

std::string table_text(const CheckPlan& plan, const CheckResult& result)
{
    std::string text = fmt::format("{:<32} {:>6} {:>8} {:>6}", "model", "W(um)", "|Vds|(V)", "T(C)");
    for (const double offset : plan.offsets) {
        text += fmt::format(" {:>10}", "Vt@" + millivolts(offset, 0) + "mV");
    }
    text += fmt::format(" {:>10}  {}\n", "worst(mV)", "result");

    int passing = 0;
    double worst = 0.0;
    for (const auto& row : result.rows) {
        text += fmt::format("{:<32} {:>6} {:>8} {:>6}", row.transistor.model, number(row.transistor.w),
                            number(row.vds), temperature_text(row.temperature));
        if (!row.error.empty()) {
            text += fmt::format("  FAILED: {}\n", row.error);
            continue;
        }
        for (const double value : row.thresholds) {
            text += fmt::format(" {:>10}", millivolts(value, 2));
        }
        text += fmt::format(" {:>10}  {}\n", millivolts(row.worst_error, 3), row.pass ? "pass" : "FAIL");
        passing += row.pass ? 1 : 0;
        worst = std::max(worst, std::fabs(row.worst_error));
    }
    text += fmt::format("* extrapolated, outside the models' -40 to 125 C\n"
                        "{} of {} rows within {} mV, worst error {} mV; {} sweeps in {} ngspice sessions, {:.1f} s\n",
                        passing, result.rows.size(), millivolts(plan.tolerance, 0), millivolts(worst, 3),
                        result.sweeps, result.sessions, result.seconds);
    return text;
}

std::string report_markdown(const CheckPlan& plan, const CheckResult& result, const std::vector<std::string>& cells)
{
    std::string names;
    for (const auto& cell : cells) {
        names += (names.empty() ? "" : ", ") + cell;
    }
    std::string offsets;
    for (std::size_t i = 1; i < plan.offsets.size(); ++i) {
        offsets += (i > 1 ? ", " : "") + millivolts(plan.offsets[i], 0);
    }

    std::string text = "# Device check\n\n";
    text += fmt::format(
        "Each model is swept at the widths used by {}, at L {} um, with Vgs from 0 to the {} V rail in 1 mV "
        "steps, on the {} models in {}. The threshold is the Vgs at which |Id| = 100 nA * W/L. Gate offsets of "
        "{} mV are applied through the series gate source of the degraded netlist, and each must raise the "
        "threshold magnitude by its own size within {} mV. Temperatures outside -40 to 125 C are extrapolated "
        "and marked *.\n\n",
        names, number(plan.l), number(plan.vdd), plan.process, result.ngspice.substr(0, result.ngspice.find(" :")),
        offsets,
        millivolts(plan.tolerance, 0));

    text += "| model | W (um) | \\|Vds\\| (V) | T (C) |";
    for (const double offset : plan.offsets) {
        text += fmt::format(" Vt at {} mV (mV) |", millivolts(offset, 0));
    }
    text += " worst error (mV) | result |\n|---|---|---|---|";
    for (std::size_t i = 0; i < plan.offsets.size(); ++i) {
        text += "---|";
    }
    text += "---|---|\n";

    int passing = 0;
    for (const auto& row : result.rows) {
        text += fmt::format("| {} | {} | {} | {} |", row.transistor.model, number(row.transistor.w), number(row.vds),
                            temperature_text(row.temperature));
        if (!row.error.empty()) {
            for (std::size_t i = 0; i <= plan.offsets.size(); ++i) {
                text += " |";
            }
            text += " failed |\n";
            continue;
        }
        for (const double value : row.thresholds) {
            text += fmt::format(" {} |", millivolts(value, 2));
        }
        text += fmt::format(" {} | {} |\n", millivolts(row.worst_error, 3), row.pass ? "pass" : "fail");
        passing += row.pass ? 1 : 0;
    }
    text += fmt::format("\n{} of {} rows pass, from {} sweeps in {} ngspice sessions.\n", passing, result.rows.size(),
                        result.sweeps, result.sessions);

    for (const auto& row : result.rows) {
        if (!row.error.empty()) {
            text += fmt::format("\nThe row of {} at W {}, |Vds| {} V and {} C failed: {}\n", row.transistor.model,
                                number(row.transistor.w), number(row.vds), number(row.temperature), row.error);
        }
    }
    return text;
}

}
