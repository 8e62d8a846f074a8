#pragma once

#include "liberty/library.h"

#include <filesystem>
#include <string>
#include <vector>

namespace ebbage::liberty {

// The kit's Liberty of one corner: $PDK_ROOT/sky130A/libs.ref/KIT/lib/KIT__CORNER.lib.
std::filesystem::path kit_liberty_path(const std::filesystem::path& pdk_root, const std::string& kit,
                                       const std::string& corner);

// Reads the library-level attributes that precede the first cell. Throws std::runtime_error
// naming the file and the attribute when the file is missing, a required attribute is absent
// (units, thresholds, nom_*, operating_conditions, voltage_map) or a line cannot be parsed.
Header read_kit_header(const std::filesystem::path& liberty_file);

// Simple attributes that every header holds besides default_operating_conditions, in the
// order the writer emits them.
const std::vector<std::string>& required_simple_attributes();

// Throws std::runtime_error naming header.source and the first required attribute that is
// absent or not a number, as read_kit_header does and write_library does before writing.
void check_header(const Header& header);

// The operating point of a corner that the kit may not have.
struct OperatingPoint {
    std::string name;
    std::string process;
    double temperature = 25.0;
    double vdd = 1.8;
};

// The header of a corner that the kit has no Liberty for, from a kit header: units, thresholds
// and the other library attributes are kept, while nom_voltage, nom_temperature, nom_process, the
// operating_conditions group, default_operating_conditions and every powered voltage_map entry
// are written from the operating point. nom_process is 1 for every process, as in the kit.
Header header_for(const Header& kit, const OperatingPoint& point);

// SIZE W BY H of MACRO cell in a LEF file, in square micrometres. Throws when absent.
double read_lef_area(const std::filesystem::path& lef_file, const std::string& cell);

}
