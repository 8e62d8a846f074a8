#pragma once

#include "liberty/library.h"

#include <ostream>
#include <string>

namespace ebbage::liberty {

// Writes a whole library: header, one lu_table_template for each distinct index set, cells.
void write_library(const Library& library, std::ostream& out);
std::string library_text(const Library& library);

}
