#pragma once

#include <string>
#include <vector>

namespace ebbage::liberty {

// A lookup table in library units (ns, pF). A one-axis table leaves index2 empty.
// values are stored row by row: values[i * index2.size() + j] belongs to (index1[i], index2[j]).
struct Table {
    std::string variable1;
    std::string variable2;
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<double> values;

    bool two_axes() const { return !index2.empty(); }
    double at(std::size_t i, std::size_t j = 0) const;
    double& at(std::size_t i, std::size_t j = 0);
};

// Bilinear inside the grid and linear beyond its last interval, as OpenSTA reads a table.
// Throws std::invalid_argument on an empty table, an unsorted axis or a size mismatch.
double interpolate(const Table& table, double x1, double x2 = 0.0);

void check(const Table& table);

}
