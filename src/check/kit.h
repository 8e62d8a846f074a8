#pragma once

#include "liberty/library.h"

#include <map>
#include <set>
#include <string>

namespace ebbage::check {

// One cell's constraint entries in signoff's comparison with the kit.
struct KitMedian {
    std::size_t entries = 0;
    double median_pct = 0.0;
};

// One row of signoff's reference CSV (cell,arc,timing_type,table,index,own_ps,kit_ps). The arc is
// the related pin and the pin joined by '-', and the index gives the grid point of the own table.
struct ReferenceRow {
    std::string cell;
    std::string arc;
    std::string timing_type;
    std::string table;
    std::vector<std::size_t> index;
    double own_ps = 0.0;
    double kit_ps = 0.0;
    int line = 0;
};

// The rows of a reference CSV. A header other than signoff's, a row of another width, an index
// that is not one or two whole numbers, or a value that is not a finite number throws naming the
// source and the line.
std::vector<ReferenceRow> read_reference(const std::string& csv, const std::string& source);

// Each cell's median of |own - kit| / max(|kit|, 0.001 ps) over its rise_constraint and
// fall_constraint rows, the floor being signoff's own. A cell with no constraint row is absent.
std::map<std::string, KitMedian> constraint_medians(const std::vector<ReferenceRow>& rows);
std::map<std::string, KitMedian> constraint_medians(const std::string& csv, const std::string& source);

// Why the constraint rows do not describe the library, or nothing when they do: a row whose table
// or grid point the library lacks, an own value that differs from the library's by more than the
// CSV's six significant digits, or a constraint table of a cell with rows that no row names.
std::string reference_mismatch(const liberty::Library& library, const std::vector<ReferenceRow>& rows,
                               const std::string& source);

// Cells whose own constraint median lies above the bound. Each cell is judged alone, so the
// order of the rows and of the cells does not matter.
std::set<std::string> cells_over(const std::map<std::string, KitMedian>& medians, double bound_pct);

// Removes every timing group of the cell that holds a rise_constraint or fall_constraint table,
// and returns how many it removed.
int drop_constraint_tables(liberty::Cell& cell);

}
