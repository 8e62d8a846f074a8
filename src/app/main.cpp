#include "check/kit.h"
#include "check/lists.h"
#include "device/check.h"
#include "liberty/kit.h"
#include "liberty/writer.h"
#include "measure/characterise.h"
#include "measure/history.h"
#include "netlist/degrade.h"
#include "netlist/netlist.h"
#include "scenario/assign.h"
#include "scenario/crosscheck.h"
#include "scenario/plugin.h"
#include "scenario/scenario.h"
#include "spice/session.h"

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <optional>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <unistd.h>
#include <thread>

namespace fs = std::filesystem;
using namespace ebbage;

namespace {

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

const std::string kit = "sky130_fd_sc_hd";

fs::path kit_library() { return pdk_root() / "sky130A" / "libs.ref" / kit; }

measure::Corner parse_corner(const std::string& name) {
    std::smatch match;
    static const std::regex form(R"((tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+))");
    if (!std::regex_match(name, match, form))
        throw std::runtime_error("corner '" + name + "' is not of the form tt_025C_1v80");
    measure::Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stod(match[3]) * (match[2].length() ? -1 : 1);
    corner.vdd = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

fs::path kit_netlist_file() { return kit_library() / "spice" / (kit + ".spice"); }

fs::path extracted_file(const std::string& cell) {
    fs::path extracted = fs::path("build") / "extracted" / (cell + ".spice");
    if (!fs::exists(extracted))
        throw std::runtime_error(extracted.string() + " is missing; run signoff extract first");
    return extracted;
}

fs::path corner_netlist(const std::string& style, const std::string& corner, const std::string& cell) {
    return fs::path("build") / "netlists" / style / corner / (cell + ".sp");
}

// Writes text under a temporary name beside the file and renames it over the file, so that a file
// is either whole or as it was.
void write_whole(const fs::path& file, const std::string& text) {
    if (!file.parent_path().empty())
        fs::create_directories(file.parent_path());
    fs::path temporary = file;
    temporary += fmt::format(".{}.tmp", ::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        out << text;
        out.close();
        if (!out) {
            fs::remove(temporary);
            throw std::runtime_error("cannot write " + temporary.string());
        }
    }
    fs::rename(temporary, file);
}

// A file that a run will write and the text it will hold. Files are written only once every
// input has been read and checked, so that a refused run leaves each earlier file as it was.
struct Pending {
    fs::path file;
    std::string text;
};

// Fails unless a file could be created at path, by creating and removing a probe in the nearest
// folder that exists. A folder that a run would create is not made here.
void check_writable(const fs::path& path, const std::string& what) {
    if (path.empty())
        throw std::runtime_error(what + " is empty");
    if (fs::is_directory(path))
        throw std::runtime_error(fmt::format("{} {} is a folder, not a file", what, path.string()));
    fs::path folder = fs::absolute(path).parent_path();
    while (!fs::exists(folder))
        folder = folder.parent_path();
    if (!fs::is_directory(folder))
        throw std::runtime_error(fmt::format("{} {}: {} is not a folder", what, path.string(), folder.string()));
    const fs::path probe = folder / fmt::format(".ebbage_probe.{}", ::getpid());
    std::ofstream out(probe, std::ios::binary | std::ios::trunc);
    const bool opened = static_cast<bool>(out);
    out.close();
    std::error_code ignored;
    fs::remove(probe, ignored);
    if (!opened)
        throw std::runtime_error(fmt::format("{} {} cannot be written: {} takes no new file", what, path.string(),
                                             folder.string()));
}

// The netlist that a fresh corner simulates, checking an extraction against the kit's devices.
// The plain netlist is the kit's subcircuit, and an extraction is also copied to the corner's
// netlist path, where signoff takes it; both are returned as pending writes.
fs::path fresh_netlist(const std::string& cell, const std::string& style, const std::string& corner,
                       std::vector<Pending>& writes, bool corner_copy = true) {
    netlist::Subckt kit_subckt = netlist::read_subckt(kit_netlist_file(), cell);
    if (style == "plain") {
        fs::path out = fs::path("build") / "netlists" / "plain" / (cell + ".sp");
        writes.push_back({out, netlist::write_subckt(kit_subckt)});
        return out;
    }
    if (style == "extracted") {
        fs::path extracted = extracted_file(cell);
        netlist::map_to_kit(kit_subckt, netlist::read_subckt(extracted, cell));
        if (corner_copy)
            writes.push_back({corner_netlist(style, corner, cell), spice::read_whole_file(extracted)});
        return extracted;
    }
    throw std::runtime_error("netlist style '" + style + "' is not plain or extracted");
}

// Writes the netlist of a fresh corner at once, for the commands that check nothing further.
fs::path prepare_netlist(const std::string& cell, const std::string& style, const std::string& corner) {
    std::vector<Pending> writes;
    const fs::path netlist = fresh_netlist(cell, style, corner, writes);
    for (const auto& write : writes)
        write_whole(write.file, write.text);
    return netlist;
}

// The degraded netlist of an aged corner, with devices under their kit names and each shift
// written as the value of its gate source, as a pending write.
Pending aged_netlist(const std::string& cell, const std::string& style, const std::string& corner,
                     const scenario::Assignment& assignment) {
    netlist::Subckt kit_subckt = netlist::read_subckt(kit_netlist_file(), cell);
    netlist::Subckt subckt = kit_subckt;
    if (style == "extracted")
        subckt = netlist::rename_to_kit(kit_subckt, netlist::read_subckt(extracted_file(cell), cell));
    else if (style != "plain")
        throw std::runtime_error("netlist style '" + style + "' is not plain or extracted");
    return {corner_netlist(style, corner, cell), netlist::write_degraded(subckt, scenario::shifts_in_volts(assignment))};
}

std::vector<std::string> template_pins(const std::string& cell) {
    fs::path file = fs::path("cells") / (cell + ".toml");
    if (!fs::exists(file))
        return {};
    std::vector<std::string> pins;
    for (const auto& pin : measure::read_cell_template(file).pins)
        pins.push_back(pin.name);
    return pins;
}

// The cells that have a template in cells/.
std::vector<std::string> template_cells() {
    std::vector<std::string> out;
    if (!fs::is_directory("cells"))
        return out;
    for (const auto& entry : fs::directory_iterator("cells"))
        if (entry.is_regular_file() && entry.path().extension() == ".toml")
            out.push_back(entry.path().stem().string());
    std::sort(out.begin(), out.end());
    return out;
}

std::size_t edit_distance(const std::string& a, const std::string& b) {
    std::vector<std::size_t> row(b.size() + 1);
    for (std::size_t j = 0; j <= b.size(); ++j)
        row[j] = j;
    for (std::size_t i = 1; i <= a.size(); ++i) {
        std::size_t diagonal = row[0];
        row[0] = i;
        for (std::size_t j = 1; j <= b.size(); ++j) {
            const std::size_t above = row[j];
            row[j] = std::min({row[j] + 1, row[j - 1] + 1, diagonal + (a[i - 1] == b[j - 1] ? 0 : 1)});
            diagonal = above;
        }
    }
    return row[b.size()];
}

// Refuses a cell without a template, naming the cells that have one and the nearest of them.
void require_template(const std::string& cell) {
    if (fs::exists(fs::path("cells") / (cell + ".toml")))
        return;
    const auto known = template_cells();
    if (known.empty())
        throw std::runtime_error("no cell template for " + cell + ", and cells/ holds none");
    const auto nearest = std::min_element(known.begin(), known.end(), [&](const auto& a, const auto& b) {
        return edit_distance(cell, a) < edit_distance(cell, b);
    });
    throw std::runtime_error(fmt::format("no cell template for {}; cells/ has templates for {}, and the nearest name "
                                         "is {}",
                                         cell, fmt::join(known, ", "), *nearest));
}

nlohmann::json assignment_report(const scenario::Scenario& mission, const scenario::Assignment& assignment) {
    nlohmann::json out = {{"file", mission.file.string()},
                          {"name", mission.name},
                          {"source", assignment.source},
                          {"extrapolated", scenario::extrapolated_states(mission)}};
    for (const auto& phase : scenario::mission_phases(mission))
        out["phases"].push_back({{"hours", phase.hours}, {"temp_c", phase.temp_c}, {"vdd", phase.vdd},
                                 {"state", phase.state}});
    for (const auto& device : assignment.devices)
        out["devices"].push_back({{"device", device.device},
                                  {"model", device.model},
                                  {"gate", device.gate},
                                  {"signal", device.signal},
                                  {"polarity", device.polarity == netlist::DeviceClass::nmos ? "nmos" : "pmos"},
                                  {"duty", device.duty},
                                  {"transitions", device.transitions},
                                  {"stress", device.stress},
                                  {"shift_mv", device.shift_mv}});
    return out;
}

std::string shift_table(const scenario::Assignment& assignment) {
    std::string text = fmt::format("Shifts of {}, from {}.\n\n", assignment.cell, assignment.source);
    text += "| device | model | gate | signal | stress duty | shift (mV) |\n|---|---|---|---|---|---|\n";
    for (const auto& device : assignment.devices)
        text += fmt::format("| {} | {} | {} | {} | {:.4f} | {:.2f} |\n", device.device, device.model, device.gate,
                            device.signal, device.stress, device.shift_mv);
    return text;
}

// The states of the mission in order of first use, each with the state of the powered phase that
// comes before its first phase, the mission being a cycle.
std::vector<std::pair<std::string, std::string>> states_in_order(const scenario::Scenario& mission) {
    std::vector<scenario::Phase> powered;
    for (const auto& phase : scenario::mission_phases(mission))
        if (phase.state != scenario::off_state)
            powered.push_back(phase);
    std::vector<std::pair<std::string, std::string>> states;
    for (std::size_t i = 0; i < powered.size(); ++i) {
        const std::string& state = powered[i].state;
        if (std::none_of(states.begin(), states.end(), [&](const auto& entry) { return entry.first == state; }))
            states.emplace_back(state, powered[(i + powered.size() - 1) % powered.size()].state);
    }
    return states;
}

// The transient cross-check of the gate duties, on the characterised netlist at the kit's tt
// corner, one state at a time with a seed of its own.
nlohmann::json check_duties(const scenario::Scenario& mission, const std::string& cell,
                            const std::vector<std::string>& clocks, const measure::Plan& aged, const std::string& style,
                            const fs::path& fresh_netlist) {
    measure::Plan plan = aged;
    plan.corner = parse_corner("tt_025C_1v80");
    plan.netlist = fresh_netlist;
    const spice::Deck deck = measure::cell_deck(plan, measure::read_cell_template(plan.cell_template));

    spice::RunOptions options;
    options.jobs = 1;
    options.spiceinit = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit";
    options.run_root = fs::path("build") / "runs" / style / "duty" / cell;
    spice::Runner runner(options);

    const netlist::Subckt kit_subckt = netlist::read_subckt(kit_netlist_file(), cell);
    nlohmann::json out = nlohmann::json::array();
    std::uint64_t seed = 1;
    for (const auto& [state, preceding] : states_in_order(mission)) {
        scenario::DutyCheckSettings settings;
        settings.seed = seed++;
        settings.vdd = plan.corner.vdd;
        settings.decks = plan.decks;
        const auto check = scenario::check_duty(mission, "", kit_subckt, clocks, state, preceding, deck, runner, settings);
        nlohmann::json entry = {{"state", state}, {"preceding", preceding}, {"seed", settings.seed},
                                {"steps", settings.steps}, {"bound", settings.bound}};
        for (const auto& net : check.nets)
            entry["nets"].push_back({{"net", net.net}, {"switch_model", net.expected}, {"transient", net.measured}});
        const double worst = scenario::worst_difference(check.nets);
        for (const auto& pin : check.pins)
            entry["pins"].push_back({{"pin", pin.pin}, {"sp", pin.activity.sp}, {"tp", pin.activity.tp}});
        entry["worst_difference"] = worst;
        std::cout << fmt::format("duty check of {} in state {} after {}: {} gate nets within {:.4f} of the switch model",
                                 cell, state, preceding, check.nets.size(), worst)
                  << std::endl;
        out.push_back(entry);
    }
    return out;
}

struct Aging {
    fs::path scenario;
    fs::path fresh;
    bool scenario_given = false;
    bool fresh_given = false;
};

// signoff's comparison of the written library with the kit, which decides the cells whose
// constraint tables stay in it
struct KitRule {
    fs::path reference;
    fs::path library;
    double bound_pct = 0.0;
    bool given() const { return !reference.empty(); }
};

// constraint tables that a run does not measure, all of them or those of some timing types
struct Leaving {
    std::string all;
    std::vector<std::string> kinds;
    std::string kinds_reason;
};

int characterise(const std::vector<std::string>& cells, std::string corner_name, const std::string& style, int jobs,
                 fs::path output, fs::path reports, const Leaving& leaving, const Aging& aging, const KitRule& kit_rule) {
    if (jobs < 1)
        throw std::runtime_error(fmt::format("--jobs is {}, at least 1 is needed", jobs));
    if (style != "plain" && style != "extracted")
        throw std::runtime_error("--netlist is '" + style + "', not plain or extracted");
    if (aging.scenario_given && aging.scenario.empty())
        throw std::runtime_error("--scenario is empty; name a mission scenario file");
    if (aging.fresh_given && !aging.scenario_given)
        throw std::runtime_error("--fresh names the fresh reports of an aged corner, and is given only with --scenario");
    if (aging.fresh_given && aging.fresh.empty())
        throw std::runtime_error("--fresh is empty; name the folder of the fresh reports");
    if (leaving.kinds.empty() != leaving.kinds_reason.empty())
        throw std::runtime_error("--leave-out and --leave-out-reason are given together or not at all");
    if (kit_rule.given() && !aging.scenario.empty())
        throw std::runtime_error("--kit-reference judges a kit corner, and an aged corner has none");
    if (kit_rule.given() && !(kit_rule.bound_pct > 0 && std::isfinite(kit_rule.bound_pct)))
        throw std::runtime_error(fmt::format("--kit-median-bound is {}, a positive percentage is needed",
                                             kit_rule.bound_pct));
    std::optional<scenario::Scenario> mission;
    std::optional<scenario::ShiftPlugin> plugin;
    measure::Corner corner;
    if (aging.scenario.empty()) {
        corner = parse_corner(corner_name);
    } else {
        mission = scenario::read(aging.scenario, template_pins, template_cells());
        // a shift of a cell outside the run must still name what that cell has
        for (const auto& cell : mission->shifted_cells())
            if (std::find(cells.begin(), cells.end(), cell) == cells.end())
                scenario::check_given_shifts(*mission, netlist::read_subckt(kit_netlist_file(), cell));
        const auto& final_state = mission->final_state;
        corner_name = mission->name + "_" + scenario::kit_corner_name(final_state);
        corner = {corner_name, final_state.process, final_state.vdd, final_state.temp_c};
        if (mission->plugin)
            plugin.emplace(*mission->plugin);
    }
    if (output.empty())
        output = fmt::format("build/lib/{}/{}/ebbage_hd_seq__{}.lib", style, corner_name, corner_name);
    if (reports.empty())
        reports = fmt::format("build/reports/{}/{}", style, corner_name);
    check_writable(output, "--output");
    if (fs::exists(reports) && !fs::is_directory(reports))
        throw std::runtime_error(fmt::format("--reports {} is a file, not a folder", reports.string()));
    for (const auto& cell : cells)
        check_writable(reports / (cell + ".json"), "the report");

    // every input is read and checked before the first simulation
    std::vector<check::ReferenceRow> kit_rows;
    std::map<std::string, check::KitMedian> kit_medians;
    std::string compared_library;
    if (kit_rule.given()) {
        kit_rows = check::read_reference(spice::read_whole_file(kit_rule.reference), kit_rule.reference.string());
        kit_medians = check::constraint_medians(kit_rows);
        compared_library = spice::read_whole_file(kit_rule.library);
    }
    std::set<std::string> seen;
    for (const auto& cell : cells) {
        if (!seen.insert(cell).second)
            throw std::runtime_error("cell " + cell + " is given twice");
        require_template(cell);
    }
    liberty::Library library;
    library.name = "ebbage_hd_seq__" + corner_name;
    if (!mission) {
        library.header = liberty::read_kit_header(liberty::kit_liberty_path(pdk_root(), kit, corner_name));
        library.comments.push_back(fmt::format("Generated by ebbage characterise from ngspice runs of the {} netlists "
                                               "at {}; every table is the project's own.",
                                               style, corner_name));
    } else {
        // the kit corner of the same operating point where there is one, else the tt corner
        const std::string kit_corner = scenario::kit_corner_name(mission->final_state);
        const std::string header_corner =
            fs::exists(liberty::kit_liberty_path(pdk_root(), kit, kit_corner)) ? kit_corner : "tt_025C_1v80";
        const liberty::Header kit_header =
            liberty::read_kit_header(liberty::kit_liberty_path(pdk_root(), kit, header_corner));
        library.header = liberty::header_for(kit_header, {corner_name, corner.process, corner.temperature, corner.vdd});
        library.comments.push_back(fmt::format("Generated by ebbage characterise from ngspice runs of the degraded {} "
                                               "netlists at {}, the final state of the mission scenario {}; every "
                                               "table is the project's own.",
                                               style, corner_name, mission->file.string()));
        library.comments.push_back(fmt::format("Header: units and thresholds of the kit's {}__{} Liberty, operating "
                                               "point of the final state.",
                                               kit, header_corner));
        const auto extrapolated = scenario::extrapolated_states(*mission);
        if (extrapolated.empty())
            library.comments.push_back("Temperature: every phase and the final state lie within the models' range "
                                       "of -40 to 125 C.");
        for (const auto& line : extrapolated)
            library.comments.push_back("Extrapolated: " + line);
    }
    std::vector<measure::Plan> plans;
    std::vector<measure::Fresh> fresh(cells.size());
    std::vector<nlohmann::json> aged_reports(cells.size());
    std::vector<std::vector<std::string>> clocks_of(cells.size());
    std::vector<std::pair<fs::path, std::string>> shift_tables;
    std::vector<Pending> netlists;
    std::vector<fs::path> duty_netlists(cells.size());
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const std::string& cell = cells[c];
        measure::Plan plan;
        plan.cell_template = fs::path("cells") / (cell + ".toml");
        measure::read_grid(plan.cell_template, plan);
        measure::CellTemplate outline = measure::read_cell_template(plan.cell_template);
        if (outline.name != cell)
            throw std::runtime_error(plan.cell_template.string() + ": name is " + outline.name + ", not " + cell);
        if (kit_rule.given() && leaving.all.empty() && !outline.constraints.empty() && !kit_medians.count(cell))
            throw std::runtime_error(fmt::format("{} holds no constraint entry of {}, so no median can decide on its "
                                                 "constraint tables",
                                                 kit_rule.reference.string(), cell));
        if (!mission) {
            plan.netlist = fresh_netlist(cell, style, corner_name, netlists);
        } else {
            std::vector<std::string>& clocks = clocks_of[c];
            for (const auto& pin : outline.pins)
                if (pin.clock)
                    clocks.push_back(pin.name);
            const auto assignment = scenario::assign(*mission, "", netlist::read_subckt(kit_netlist_file(), cell), clocks,
                                                     plugin ? &*plugin : nullptr);
            netlists.push_back(aged_netlist(cell, style, corner_name, assignment));
            plan.netlist = netlists.back().file;
            duty_netlists[c] = fresh_netlist(cell, style, "tt_025C_1v80", netlists, false);
            aged_reports[c] = assignment_report(*mission, assignment);
            // the report is written only after every simulation, so its text is tried here
            try {
                static_cast<void>(aged_reports[c].dump());
            } catch (const nlohmann::json::exception& error) {
                throw std::runtime_error(fmt::format("{}: the aged report of {} cannot be written: {}",
                                                     aging.scenario.string(), cell, error.what()));
            }
            shift_tables.emplace_back(reports / (cell + ".shifts.md"), shift_table(assignment));
            library.comments.push_back(fmt::format("Shift source of {}: {}.", cell, assignment.source));
            // the fresh report must come from the same cell, style and netlist
            fs::path fresh_report = aging.fresh / (cell + ".json");
            try {
                const auto json = nlohmann::json::parse(spice::read_whole_file(fresh_report));
                const fs::path base = style == "extracted" ? extracted_file(cell) : kit_netlist_file();
                const std::string hash =
                    netlist::content_hash(netlist::write_subckt(netlist::read_subckt(base, cell)));
                if (json.at("cell") != cell || json.at("style") != style || json.at("netlist_hash") != hash)
                    throw std::runtime_error(fmt::format("is a report of the {} {} netlist {}, not of the {} {} "
                                                         "netlist {}",
                                                         json.at("style").get<std::string>(),
                                                         json.at("cell").get<std::string>(),
                                                         json.at("netlist_hash").get<std::string>(), style, cell,
                                                         hash));
                fresh[c] = measure::read_fresh(json);
                // the tables below come from the method that the kit step judged at the fresh corner
                for (const auto& item : json.at("missing"))
                    if (item.value("key", "").rfind("ebbage:constraints:" + cell + "/" + style + "/", 0) == 0)
                        library.comments.push_back(fmt::format("Fresh corner: the constraint tables of {} are left "
                                                               "out of the fresh library, {} ({}); those of this "
                                                               "corner come from the same method.",
                                                               cell, item.at("error").get<std::string>(),
                                                               item.at("key").get<std::string>()));
            } catch (const std::exception& error) {
                throw std::runtime_error(fresh_report.string() + ": " + error.what());
            }
            plan.aged = true;
        }
        plan.kit_netlist = kit_netlist_file();
        plan.models = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
        plan.lef = kit_library() / "lef" / (kit + ".lef");
        plan.style = style;
        plan.corner = corner;
        plan.constraints_left_out = leaving.all;
        for (const auto& kind : leaving.kinds)
            if (std::none_of(outline.constraints.begin(), outline.constraints.end(),
                             [&](const measure::Constraint& constraint) { return constraint.timing_type == kind; }))
                throw std::runtime_error(fmt::format("--leave-out {}: {} has no constraint of that timing type", kind,
                                                     outline.name));
        plan.kinds_left_out = leaving.kinds;
        plan.kinds_left_out_reason = leaving.kinds_reason;
        library.cells.push_back(measure::cell_outline(plan, outline));
        plans.push_back(plan);
    }
    for (std::size_t c = 0; c < plans.size(); ++c)
        if (plans[c].aged)
            plans[c].fresh = &fresh[c];
    liberty::library_text(library);
    library.cells.clear();

    // every input has been checked, so the netlists are written
    for (const auto& write : netlists)
        write_whole(write.file, write.text);

    if (mission)
        for (std::size_t c = 0; c < plans.size(); ++c)
            aged_reports[c]["duty_check"] =
                check_duties(*mission, cells[c], clocks_of[c], plans[c], style, duty_netlists[c]);

    spice::RunOptions options;
    options.jobs = jobs;
    options.spiceinit = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit";
    options.run_root = fs::path("build") / "runs" / style / corner_name;
    spice::Runner runner(options);

    int missing = 0;
    std::vector<std::pair<fs::path, std::string>> report_texts = shift_tables;
    for (std::size_t c = 0; c < plans.size(); ++c) {
        measure::Characterised result = measure::characterise(plans[c], runner);
        result.report["ngspice"] = runner.ngspice_version();
        if (mission) {
            result.report["scenario"] = aged_reports[c];
            result.report["fresh_report"] = (aging.fresh / (cells[c] + ".json")).string();
        }
        report_texts.emplace_back(reports / (result.cell.name + ".json"), result.report.dump(1) + "\n");
        missing += static_cast<int>(result.report["missing"].size());
        library.cells.push_back(result.cell);
    }
    const auto& stats = runner.stats();
    std::cout << fmt::format("total {} transients in {} sessions, {} points ({} cached), {:.1f} s\n",
                             stats.transients, stats.sessions, stats.points, stats.cached_points, stats.seconds);

    // every item that a report leaves out is named in the library
    for (std::size_t c = 0; c < library.cells.size(); ++c) {
        const auto& [file, text] = report_texts[shift_tables.size() + c];
        for (auto& comment : check::left_out_comments(nlohmann::json::parse(text), file.string()))
            library.comments.push_back(std::move(comment));
    }

    // The comparison judged the library that the points make, so that library must be the one that
    // was compared; a cell over the bound then loses its constraint tables and lists them as left out.
    if (kit_rule.given()) {
        if (liberty::library_text(library) != compared_library)
            throw std::runtime_error(fmt::format("{} is not the library that these points make, so {} does not "
                                                 "judge it; characterise without --kit-reference and compare again",
                                                 kit_rule.library.string(), kit_rule.reference.string()));
        const std::string mismatch = check::reference_mismatch(library, kit_rows, kit_rule.reference.string());
        if (!mismatch.empty())
            throw std::runtime_error(mismatch + ", so the comparison is not of " + kit_rule.library.string());
        const auto over = check::cells_over(kit_medians, kit_rule.bound_pct);
        for (std::size_t c = 0; c < library.cells.size(); ++c) {
            auto& cell = library.cells[c];
            auto& [file, text] = report_texts[shift_tables.size() + c];
            auto report = nlohmann::json::parse(text);
            // a run from the cache simulates nothing, so the stage figures stay those of the run that did
            if (stats.transients == 0 && fs::exists(file)) {
                const auto previous = nlohmann::json::parse(spice::read_whole_file(file));
                if (previous.contains("stages"))
                    report["stages"] = previous["stages"];
            }
            const auto median = kit_medians.find(cell.name);
            if (median == kit_medians.end()) {
                text = report.dump(1) + "\n";
                continue;
            }
            report["kit_median"] = {{"reference", kit_rule.reference.string()},
                                    {"entries", median->second.entries},
                                    {"median_pct", median->second.median_pct},
                                    {"bound_pct", kit_rule.bound_pct}};
            std::cout << fmt::format("{}: constraint median {:.2f} % from the kit's over {} entries, bound {:g} %\n",
                                     cell.name, median->second.median_pct, median->second.entries, kit_rule.bound_pct);
            if (over.count(cell.name) && check::drop_constraint_tables(cell)) {
                const std::string key = fmt::format("ebbage:constraints:{}/{}/{}", cell.name, style, corner_name);
                const std::string error =
                    fmt::format("since the cell's constraint median lies {:.2f} % from the kit's over {} entries, "
                                "against the bound of {:g} %",
                                median->second.median_pct, median->second.entries, kit_rule.bound_pct);
                std::cout << fmt::format("{}: constraint tables left out\n", cell.name);
                const nlohmann::json item = {{"constraints", "all"}, {"key", key}, {"error", error}};
                report["missing"].push_back(item);
                for (auto& comment : check::left_out_comments({{"cell", cell.name}, {"missing", {item}}}, file.string()))
                    library.comments.push_back(std::move(comment));
                ++missing;
            }
            text = report.dump(1) + "\n";
        }
    }

    // the library is composed whole before either file is touched
    const std::string liberty_text = liberty::library_text(library);
    for (const auto& [file, text] : report_texts)
        write_whole(file, text);
    write_whole(output, liberty_text);
    std::cout << "wrote " << output.string() << "\n";
    if (missing)
        std::cout << missing << " tables or classes were left out; see " << reports.string() << "\n";
    return 0;
}

int check_pending(const fs::path& pending, const std::vector<std::string>& reports) {
    if (reports.empty())
        throw std::runtime_error("no report to compare with " + pending.string());
    const auto keys = check::pending_keys(spice::read_whole_file(pending), pending.string());
    int unlisted = 0;
    for (const auto& report : reports) {
        nlohmann::json json;
        try {
            json = nlohmann::json::parse(spice::read_whole_file(report));
        } catch (const nlohmann::json::parse_error& error) {
            throw std::runtime_error(report + ": does not parse: " + error.what());
        }
        for (const auto& key : check::unlisted(json, keys, report)) {
            std::cout << fmt::format("{} leaves out {}, which {} does not list\n", report, key, pending.string());
            ++unlisted;
        }
    }
    std::cout << fmt::format("{} of the items left out by {} reports are not in {}\n", unlisted, reports.size(),
                             pending.string());
    return unlisted ? 1 : 0;
}

int check_goals(const fs::path& configuration, const std::vector<std::string>& libraries) {
    if (libraries.empty())
        throw std::runtime_error("no library to pair with " + configuration.string());
    const auto goals = check::constraint_goals(configuration);
    bool table = false;
    for (const auto& library : libraries)
        table = check::holds_constraint_table(spice::read_whole_file(library)) || table;
    const std::string why = check::goal_pairing(table, goals);
    if (!why.empty()) {
        std::cout << configuration.string() << ": " << why << "\n";
        return 1;
    }
    std::cout << fmt::format("{}: {} constraint goal for {} constraint tables\n", configuration.string(),
                             goals.empty() ? "no" : "a", table ? "written" : "no");
    return 0;
}

// Searches every case of a study template, each named by its side label, at each slew pair on
// the cell's fresh netlist, and prints the histories side by side in Markdown.
int study_history(const fs::path& study, const std::string& style, const std::string& corner_name,
                  const fs::path& fresh, const std::vector<std::string>& pairs, int jobs, const std::string& run) {
    if (jobs < 1)
        throw std::runtime_error(fmt::format("--jobs is {}, at least 1 is needed", jobs));
    if (pairs.empty())
        throw std::runtime_error("no --pair of slews is given");
    if (run.empty())
        throw std::runtime_error("--run must name the run for the report");
    measure::CellTemplate cell = measure::read_cell_template(study);
    measure::Plan plan;
    plan.cell_template = study;
    plan.corner = parse_corner(corner_name);
    plan.netlist = prepare_netlist(cell.name, style, corner_name);
    plan.kit_netlist = kit_netlist_file();
    plan.models = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
    plan.style = style;

    std::vector<measure::Coordinate> slews;
    for (const auto& pair : pairs) {
        double related = 0, constrained = 0;
        char comma = 0, rest = 0;
        std::istringstream in(pair);
        if (!(in >> related >> comma >> constrained) || comma != ',' || (in >> rest) || !(related > 0) ||
            !(constrained > 0))
            throw std::runtime_error("--pair " + pair + " is not two slews in ns, as 0.1,0.5");
        slews.push_back({related * 1e-9, constrained * 1e-9});
    }

    // the clock-to-output delay that sizes windows and brackets, from the fresh report of the netlist
    const fs::path report = fresh / (cell.name + ".json");
    double clock_to_output = 0;
    try {
        const auto json = nlohmann::json::parse(spice::read_whole_file(report));
        const std::string hash = netlist::content_hash(netlist::write_subckt(netlist::read_subckt(plan.netlist, cell.name)));
        if (json.at("netlist_hash") != hash)
            throw std::runtime_error("is a report of another netlist");
        clock_to_output = json.at("clock_to_output_ns").get<double>() * 1e-9;
    } catch (const std::exception& error) {
        throw std::runtime_error(report.string() + ": " + error.what());
    }

    const auto storage = measure::settle_cases(cell, netlist::read_subckt(plan.kit_netlist, cell.name),
                                               netlist::read_subckt(plan.netlist, cell.name));
    const spice::Deck deck = measure::cell_deck(plan, cell, storage);
    measure::Conditions conditions = plan.conditions;
    conditions.vdd = plan.corner.vdd;
    conditions.gap = std::max(conditions.gap, clock_to_output);
    conditions.settle = 2 * clock_to_output;
    conditions.storage = storage;

    std::vector<measure::ConstraintPoint> points;
    std::vector<measure::HistoryPoint> rows;
    std::vector<spice::Point> decks;
    for (const auto& constraint : cell.constraints)
        for (std::size_t k = 0; k < constraint.cases.size(); ++k) {
            const auto& entry = constraint.cases[k];
            if (entry.side.empty())
                throw std::runtime_error(fmt::format("{}: a case of {} {} names no history in its side", study.string(),
                                                     constraint.pin, constraint.timing_type));
            std::set<std::pair<double, double>> done;
            for (const auto& pair : slews) {
                // a pulse has one slew, so pairs with the same first slew are one point
                if (!done.insert({pair.first, constraint.pulse() ? 0.0 : pair.second}).second)
                    continue;
                measure::ConstraintPoint point;
                point.key = fmt::format("history/{}/{}/{}/{}/{:g}/{:g}", constraint.pin, constraint.timing_type,
                                        entry.table, k, pair.first / 1e-9, pair.second / 1e-9);
                point.constraint = &constraint;
                point.entry = &entry;
                point.related_slew = pair.first;
                point.constrained_slew = constraint.pulse() ? pair.first : pair.second;
                measure::size_bracket(point, clock_to_output);
                points.push_back(point);
                decks.push_back(measure::constraint_point(point, conditions, plan.limits, plan.constraint_load, plan.decks));
                rows.push_back({constraint.pin + " " + constraint.timing_type + " " + entry.table, entry.side,
                                {pair.first, constraint.pulse() ? 0.0 : pair.second}, {}});
            }
        }

    spice::RunOptions options;
    options.jobs = jobs;
    options.spiceinit = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit";
    options.run_root = fs::path("build") / "runs" / style / "history" / cell.name;
    spice::Runner runner(options);
    const auto results = runner.run(deck, decks);
    int transients = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        rows[i].value = measure::read_constraint(points[i], results[i], plan.limits);
        transients += results[i].transients;
    }
    std::cout << fmt::format("# History study of {} at {}\n\nGenerated by `ebbage history --study {}` from {}. Each "
                             "history was searched in full on the {} netlist, {} transients in all, with the "
                             "clock-to-output delay of {:.3f} ns from {}.\n\n",
                             cell.name, corner_name, study.string(), run, style, transients, clock_to_output / 1e-9,
                             report.string())
              << measure::history_markdown(rows);
    return 0;
}

int check_devices(std::vector<std::string> cells, int jobs) {
    const auto start = std::chrono::steady_clock::now();
    if (cells.empty())
        cells = {kit + "__dfrtp_1"};
    fs::path kit_spice = kit_library() / "spice" / (kit + ".spice");
    std::vector<netlist::Subckt> subckts;
    for (const auto& cell : cells)
        subckts.push_back(netlist::read_subckt(kit_spice, cell));

    device::CheckPlan plan;
    plan.transistors = device::transistors_of(subckts);
    plan.models = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
    spice::RunOptions options;
    options.jobs = jobs;
    options.spiceinit = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit";
    options.run_root = fs::path("build") / "runs" / "devices";
    device::CheckResult result = device::run_check(plan, options);

    std::cout << device::table_text(plan, result);
    fs::path report = plan.output / "report.md";
    std::ofstream out(report);
    out << device::report_markdown(plan, result, cells);
    if (!out)
        throw std::runtime_error("cannot write " + report.string());
    std::cout << fmt::format("wrote {} in {:.1f} s\n", report.string(),
                             std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return result.passed() ? 0 : 1;
}

}

int main(int argc, char** argv) {
    CLI::App app{"Ebbage: aged timing of sky130_fd_sc_hd sequential cells"};
    app.require_subcommand(1);

    std::vector<std::string> cells;
    std::string corner = "tt_025C_1v80";
    std::string style = "extracted";
    int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::string output, reports;
    auto* run = app.add_subcommand("characterise", "characterise cells at one corner and write their Liberty");
    run->add_option("--cell", cells, "cell name")->required();
    auto* corner_option = run->add_option("--corner", corner, "kit corner name")->capture_default_str();
    run->add_option("--netlist", style, "plain or extracted")->capture_default_str();
    run->add_option("--jobs", jobs, "ngspice sessions at once, the number of cores by default")->capture_default_str();
    run->add_option("--output", output, "Liberty file to write, build/lib/STYLE/CORNER/ebbage_hd_seq__CORNER.lib by default");
    run->add_option("--reports", reports, "folder for the JSON reports, build/reports/STYLE/CORNER by default");
    run->footer("Each cell needs cells/CELL.toml. Session decks and logs go to build/runs/STYLE/CORNER/, netlists to "
                "build/netlists/, and point results to the cache in build/cache/. An aged corner is named after the "
                "scenario and its final state, as ten_year_tt_125C_1v62.");
    Leaving leaving;
    run->add_option("--leave-out-constraints", leaving.all,
                    "measure no constraint, and list the cells' constraint tables as left out for this reason");
    run->add_option("--leave-out", leaving.kinds,
                    "a timing type whose constraint tables are not measured, given once for each");
    run->add_option("--leave-out-reason", leaving.kinds_reason,
                    "the reason under which the tables of --leave-out are listed as left out");
    Aging aging;
    aging.fresh = "build/reports/extracted/tt_025C_1v80";
    auto* scenario_option =
        run->add_option("--scenario", aging.scenario,
                        "age the cells by this mission scenario and characterise its final state as the corner")
            ->excludes(corner_option);
    auto* fresh_option =
        run->add_option("--fresh", aging.fresh, "folder of the fresh reports from which an aged corner starts")
            ->capture_default_str();
    KitRule kit_rule;
    auto* reference_option = run->add_option(
        "--kit-reference", kit_rule.reference,
        "signoff's reference CSV of the library given by --kit-library; a cell whose constraint median exceeds the bound has its "
        "constraint tables left out");
    auto* bound_option =
        run->add_option("--kit-median-bound", kit_rule.bound_pct, "bound on each cell's constraint median, in per cent");
    auto* compared_option = run->add_option("--kit-library", kit_rule.library,
                                            "the whole library that signoff compared, which this run must make again");

    std::vector<std::string> device_cells;
    int device_jobs = 2;
    auto* devices = app.add_subcommand("devices", "check the threshold shift of the gate-offset source on each model");
    devices->add_option("--cell", device_cells, "cell whose widths are checked (default sky130_fd_sc_hd__dfrtp_1)");
    devices->add_option("--jobs", device_jobs, "ngspice sessions at once, at most one for each temperature");

    std::string pending_file = "signoff/pending";
    std::vector<std::string> pending_reports;
    auto* pending = app.add_subcommand("pending", "fail when a report leaves out an item that signoff/pending does not list");
    pending->add_option("--pending", pending_file, "the pending list");
    pending->add_option("reports", pending_reports, "characterisation reports")->required();

    fs::path study;
    std::string study_style = "extracted", study_corner = "tt_025C_1v80", study_run;
    fs::path study_fresh = "build/reports/extracted/tt_025C_1v80";
    std::vector<std::string> study_pairs;
    int study_jobs = jobs;
    auto* history = app.add_subcommand("history", "search every history of a study template at each slew pair");
    history->add_option("--study", study, "study template, whose cases name their histories in side")->required();
    history->add_option("--netlist", study_style, "plain or extracted");
    history->add_option("--corner", study_corner, "kit corner name");
    history->add_option("--fresh", study_fresh, "folder of the fresh report that gives the clock-to-output delay");
    history->add_option("--pair", study_pairs, "related and constrained slew in ns, as 0.1,0.5, given once for each");
    history->add_option("--jobs", study_jobs, "ngspice sessions at once");
    history->add_option("--run", study_run, "the run that the report names");

    std::string configuration;
    std::vector<std::string> goal_libraries;
    auto* goals = app.add_subcommand("goals", "fail unless a configuration bounds the constraint median exactly when its library holds a constraint table");
    goals->add_option("--configuration", configuration, "signoff configuration")->required();
    goals->add_option("libraries", goal_libraries, "written Liberty files")->required();

    CLI11_PARSE(app, argc, argv);
    try {
        if (*pending)
            return check_pending(pending_file, pending_reports);
        if (*goals)
            return check_goals(configuration, goal_libraries);
        if (*devices)
            return check_devices(device_cells, device_jobs);
        if (*history)
            return study_history(study, study_style, study_corner, study_fresh, study_pairs, study_jobs, study_run);
        aging.scenario_given = scenario_option->count() > 0;
        aging.fresh_given = fresh_option->count() > 0;
        if (reference_option->count() != bound_option->count() || reference_option->count() != compared_option->count())
            throw std::runtime_error("--kit-reference, --kit-library and --kit-median-bound are given together or not "
                                     "at all");
        return characterise(cells, corner, style, jobs, output, reports, leaving, aging, kit_rule);
    } catch (const std::exception& error) {
        std::cerr << "ebbage: " << error.what() << "\n";
        return 1;
    }
}
