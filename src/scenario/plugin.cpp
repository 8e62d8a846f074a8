#include "scenario/plugin.h"

#include <fmt/format.h>

#include <dlfcn.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <stdexcept>
#include <utility>

namespace ebbage::scenario {

namespace {

std::string last_dl_error()
{
    const char* text = ::dlerror();
    return text ? text : "no reason given";
}

bool blank(const std::string& text)
{
    return std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c); });
}

}

ShiftPlugin::ShiftPlugin(const Plugin& plugin)
    : path_(plugin.path), parameters_(plugin.parameters), mutex_(std::make_unique<std::mutex>())
{
    const std::string file = path_.string();

    // open by an absolute path, since dlopen searches the library path for a bare file name
    ::dlerror();
    handle_ = ::dlopen(std::filesystem::absolute(path_).c_str(), RTLD_NOW | RTLD_LOCAL);
    if (!handle_) {
        throw std::runtime_error(fmt::format("{}: cannot open the plug-in: {}", file, last_dl_error()));
    }

    ::dlerror();
    void* symbol = ::dlsym(handle_, "ebbage_shift");
    if (!symbol) {
        const std::string reason = last_dl_error();
        close();
        throw std::runtime_error(fmt::format("{}: the plug-in exports no entry point ebbage_shift: {}", file, reason));
    }
    entry_ = reinterpret_cast<ebbage_shift_function*>(symbol);
}

ShiftPlugin::~ShiftPlugin()
{
    close();
}

ShiftPlugin::ShiftPlugin(ShiftPlugin&& other) noexcept
    : path_(std::move(other.path_)),
      parameters_(std::move(other.parameters_)),
      handle_(std::exchange(other.handle_, nullptr)),
      entry_(std::exchange(other.entry_, nullptr)),
      mutex_(std::move(other.mutex_)),
      law_(std::move(other.law_))
{
}

ShiftPlugin& ShiftPlugin::operator=(ShiftPlugin&& other) noexcept
{
    if (this != &other) {
        close();
        path_ = std::move(other.path_);
        parameters_ = std::move(other.parameters_);
        handle_ = std::exchange(other.handle_, nullptr);
        entry_ = std::exchange(other.entry_, nullptr);
        mutex_ = std::move(other.mutex_);
        law_ = std::move(other.law_);
    }
    return *this;
}

void ShiftPlugin::close()
{
    if (handle_) {
        ::dlclose(handle_);
        handle_ = nullptr;
        entry_ = nullptr;
    }
}

double ShiftPlugin::shift_volts(const DeviceStress& stress)
{
    if (!entry_) {
        throw std::logic_error(fmt::format("{}: the plug-in was moved away", path_.string()));
    }

    std::vector<ebbage_shift_phase> phases;
    phases.reserve(stress.phases.size());
    for (const auto& phase : stress.phases) {
        phases.push_back({phase.hours, phase.temp_c, phase.vdd, phase.state.c_str(), phase.duty, phase.transitions});
    }
    std::vector<ebbage_shift_parameter> parameters;
    parameters.reserve(parameters_.size());
    for (const auto& [name, value] : parameters_) {
        parameters.push_back({name.c_str(), value.c_str()});
    }

    ebbage_shift_request request{};
    request.abi = EBBAGE_SHIFT_ABI;
    request.cell = stress.cell.c_str();
    request.device = stress.device.c_str();
    request.polarity = stress.polarity == netlist::DeviceClass::pmos ? EBBAGE_PMOS : EBBAGE_NMOS;
    request.w_um = stress.w_um;
    request.l_um = stress.l_um;
    request.phases = phases.data();
    request.phase_count = phases.size();
    request.parameters = parameters.data();
    request.parameter_count = parameters.size();

    const std::string device = fmt::format("device {} of {}", stress.device, stress.cell);
    const std::lock_guard<std::mutex> lock(*mutex_);

    const char* law = nullptr;
    const double volts = entry_(&request, &law);
    const std::string text = law ? law : "";

    const auto outside = first_byte_outside_utf8(text);
    if (outside) {
        throw std::runtime_error(fmt::format("{}: the plug-in gave a law text for {} that is not UTF-8, with byte "
                                             "0x{:02X} at offset {}",
                                             path_.string(), device, static_cast<unsigned char>(text[*outside]),
                                             *outside));
    }
    if (!std::isfinite(volts)) {
        const std::string reason = blank(text) ? "" : fmt::format(", with the law text \"{}\"", text);
        throw std::runtime_error(fmt::format("{}: the plug-in returned {} for {}, where a finite shift is due{}",
                                             path_.string(), volts, device, reason));
    }
    if (!law) {
        throw std::runtime_error(fmt::format("{}: the plug-in gave no law text for {}", path_.string(), device));
    }
    if (blank(text)) {
        throw std::runtime_error(fmt::format("{}: the plug-in gave {} law text for {}", path_.string(),
                                             text.empty() ? "an empty" : "a blank", device));
    }
    if (law_.empty()) {
        law_ = text;
    } else if (text != law_) {
        throw std::runtime_error(fmt::format("{}: the plug-in changed its law text for {}, from \"{}\" to \"{}\"",
                                             path_.string(), device, law_, text));
    }

    const double lowest = lowest_shift_mv / 1e3;
    const double highest = highest_shift_mv / 1e3;
    if (volts < lowest || volts > highest) {
        throw std::runtime_error(fmt::format("{}: the plug-in returned {} V for {}, {} {} V, the {} shift that a "
                                             "scenario takes",
                                             path_.string(), volts, device, volts < lowest ? "below" : "above",
                                             volts < lowest ? lowest : highest, volts < lowest ? "lowest" : "highest"));
    }
    return volts;
}

std::string ShiftPlugin::law() const
{
    if (!mutex_) {
        return law_;
    }
    const std::lock_guard<std::mutex> lock(*mutex_);
    return law_;
}

}
