#pragma once

#include <nlohmann/json.hpp>

#include <filesystem>
#include <set>
#include <string>
#include <vector>

namespace ebbage::check {

// Row keys of signoff/pending. A row is a key and a reason; blank lines and lines that start with
// # are skipped. A row without a reason, or a key given twice, throws naming the line.
std::set<std::string> pending_keys(const std::string& text, const std::string& source);

// Keys of the items that a characterisation report leaves out and signoff/pending does not list.
// A report without a missing list, or an item without its key, throws naming the source.
std::vector<std::string> unlisted(const nlohmann::json& report, const std::set<std::string>& keys,
                                  const std::string& source);

// One Liberty comment for each item that a characterisation report leaves out, naming the cell,
// the arc, table or class, the measured error or reason, and the signoff/pending key. An item
// without its key or reason throws naming the source.
std::vector<std::string> left_out_comments(const nlohmann::json& report, const std::string& source);

// Whether a written Liberty holds a rise_constraint or fall_constraint table.
bool holds_constraint_table(const std::string& liberty);

// Figures of the [[goal]] entries of a signoff configuration that bound a kit median of
// constraints.
std::vector<std::string> constraint_goals(const std::filesystem::path& configuration);

// Why a plain library and its configuration do not pair, or nothing when they do: the constraint
// goal stands exactly when a constraint table is written.
std::string goal_pairing(bool constraint_table, const std::vector<std::string>& goals);

}
