#include "device/threshold.h"

#include <fmt/format.h>

#include <charconv>
#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace ebbage::device {

namespace {

constexpr double step_tolerance = 1e-6;

std::optional<double> finite_number(const std::string& text)
{
    double value = 0.0;
    const char* first = text.data();
    const char* last = first + text.size();
    const auto [end, error] = std::from_chars(first, last, value);
    if (error != std::errc() || end != last || !std::isfinite(value)) {
        return std::nullopt;
    }
    return value;
}

void require_even_sweep(const Sweep& sweep)
{
    if (sweep.vgs.size() != sweep.current.size()) {
        throw std::runtime_error(fmt::format("sweep has {} Vgs values but {} currents", sweep.vgs.size(),
                                             sweep.current.size()));
    }
    if (sweep.vgs.size() < 2) {
        throw std::runtime_error(fmt::format("sweep has {} points, at least 2 are needed", sweep.vgs.size()));
    }
    for (std::size_t i = 0; i < sweep.vgs.size(); ++i) {
        if (!std::isfinite(sweep.vgs[i]) || !std::isfinite(sweep.current[i])) {
            throw std::runtime_error(fmt::format("sweep point {} is not finite (Vgs {}, Id {})", i, sweep.vgs[i],
                                                 sweep.current[i]));
        }
    }

    const double direction = sweep.vgs[1] > sweep.vgs[0] ? 1.0 : -1.0;
    for (std::size_t i = 1; i < sweep.vgs.size(); ++i) {
        const double step = sweep.vgs[i] - sweep.vgs[i - 1];
        if (step * direction <= 0.0) {
            throw std::runtime_error(fmt::format("sweep is not monotonic in Vgs at point {} ({} V after {} V)", i,
                                                 sweep.vgs[i], sweep.vgs[i - 1]));
        }
        if (std::fabs(std::fabs(step) - sweep_step) > step_tolerance) {
            throw std::runtime_error(fmt::format("sweep step at point {} is {} V, not 1 mV ({} V after {} V)", i,
                                                 std::fabs(step), sweep.vgs[i], sweep.vgs[i - 1]));
        }
    }
}

}

double threshold_current(double w, double l)
{
    if (!std::isfinite(w) || !std::isfinite(l) || w <= 0.0 || l <= 0.0) {
        throw std::runtime_error(fmt::format("W {} and L {} must both be above zero", w, l));
    }
    return 100e-9 * w / l;
}

double threshold(const Sweep& sweep, double w, double l)
{
    const double target = threshold_current(w, l);
    require_even_sweep(sweep);

    const auto size = sweep.vgs.size();
    const double first = std::fabs(sweep.current.front());
    if (first > target) {
        throw std::runtime_error(fmt::format("|Id| is {:.6g} A at the first point, Vgs {} V, already above {:.6g} A",
                                             first, sweep.vgs.front(), target));
    }
    if (first == target) {
        return sweep.vgs.front();
    }

    for (std::size_t i = 1; i < size; ++i) {
        const double upper = std::fabs(sweep.current[i]);
        if (upper < target) {
            continue;
        }
        const double lower = std::fabs(sweep.current[i - 1]);
        if (lower <= 0.0) {
            throw std::runtime_error(fmt::format("|Id| is zero at Vgs {} V, just below the crossing",
                                                 sweep.vgs[i - 1]));
        }
        const double fraction = (std::log(target) - std::log(lower)) / (std::log(upper) - std::log(lower));
        return sweep.vgs[i - 1] + fraction * (sweep.vgs[i] - sweep.vgs[i - 1]);
    }

    throw std::runtime_error(fmt::format("|Id| never reaches {:.6g} A; it is {:.6g} A at the last point, Vgs {} V",
                                         target, std::fabs(sweep.current.back()), sweep.vgs.back()));
}

Sweep read_sweep(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in) {
        throw std::runtime_error("cannot read sweep file " + file.string());
    }

    Sweep sweep;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word) {
            words.push_back(word);
        }
        if (words.empty()) {
            continue;
        }
        const auto vgs = words.size() == 2 ? finite_number(words[0]) : std::nullopt;
        const auto current = words.size() == 2 ? finite_number(words[1]) : std::nullopt;
        if (!vgs || !current) {
            throw std::runtime_error(fmt::format("{}: line {}: not two finite numbers: '{}'", file.string(), number,
                                                 line));
        }
        sweep.vgs.push_back(*vgs);
        sweep.current.push_back(*current);
    }
    if (in.bad()) {
        throw std::runtime_error("cannot read sweep file " + file.string());
    }
    if (sweep.vgs.empty()) {
        throw std::runtime_error(file.string() + " holds no sweep points");
    }
    return sweep;
}

}
