#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace ebbage::spice {

// Replaces every {{name}} in text. A name without a value, or a value left unused, throws, so a
// template and its caller cannot drift apart unnoticed.
std::string render(const std::string& text, const std::map<std::string, std::string>& values);

std::string read_template(const std::filesystem::path& file);

// Lines for a placeholder that stands on a line of its own, whose newline the template gives.
std::string without_final_newline(std::string lines);

// Seconds as ngspice reads them, with enough digits for a 0.01 ps grid.
std::string seconds(double value);

}
