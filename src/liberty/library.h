#pragma once

#include "liberty/table.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ebbage::liberty {

// Attributes taken from the kit's Liberty of a corner, kept as the kit spells them.
struct Header {
    std::string source;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::string>> complex;
    std::string operating_conditions_name;
    std::vector<std::pair<std::string, std::string>> operating_conditions;
    std::vector<std::pair<std::string, double>> voltage_map;

    // A simple attribute without its quotes, or the arguments of a complex one. Both throw
    // std::runtime_error naming source when the attribute is absent or not a number.
    std::string get(const std::string& attribute) const;
    double number(const std::string& attribute) const;
};

struct Timing {
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::string sdf_cond;
    std::map<std::string, Table> tables;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    bool clock = false;
    std::optional<double> capacitance;
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<double> max_transition;
    std::optional<double> max_capacitance;
    std::string related_power_pin = "VPWR";
    std::string related_ground_pin = "VGND";
    std::vector<Timing> timings;
};

struct PgPin {
    std::string name;
    std::string voltage_name;
    std::string pg_type;
};

struct Storage {
    std::string group;
    std::string variable1 = "IQ";
    std::string variable2 = "IQ_N";
    std::vector<std::pair<std::string, std::string>> attributes;
};

struct Cell {
    std::string name;
    double area = 0.0;
    std::vector<PgPin> pg_pins;
    Storage storage;
    std::vector<Pin> pins;
};

struct Library {
    std::string name;
    std::vector<std::string> comments;
    Header header;
    std::vector<Cell> cells;
};

}
