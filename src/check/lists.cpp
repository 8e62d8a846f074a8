#include "check/lists.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <regex>
#include <sstream>
#include <stdexcept>

namespace ebbage::check {

std::set<std::string> pending_keys(const std::string& text, const std::string& source) {
    std::set<std::string> keys;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::istringstream words(line);
        std::string key, reason;
        if (!(words >> key) || key[0] == '#')
            continue;
        if (!(words >> reason))
            throw std::runtime_error(fmt::format("{}:{}: row {} gives no reason", source, number, key));
        if (!keys.insert(key).second)
            throw std::runtime_error(fmt::format("{}:{}: row {} is listed twice", source, number, key));
    }
    return keys;
}

std::vector<std::string> unlisted(const nlohmann::json& report, const std::set<std::string>& keys,
                                  const std::string& source) {
    if (!report.is_object() || !report.contains("missing") || !report["missing"].is_array())
        throw std::runtime_error(source + ": report has no missing list");
    std::vector<std::string> out;
    for (const auto& item : report["missing"]) {
        if (!item.is_object() || !item.contains("key") || !item["key"].is_string() ||
            item["key"].get<std::string>().empty())
            throw std::runtime_error(source + ": a missing item has no key: " + item.dump());
        const std::string key = item["key"].get<std::string>();
        if (!keys.count(key))
            out.push_back(key);
    }
    return out;
}

std::vector<std::string> left_out_comments(const nlohmann::json& report, const std::string& source) {
    if (!report.is_object() || !report.contains("cell") || !report["cell"].is_string())
        throw std::runtime_error(source + ": report names no cell");
    if (!report.contains("missing") || !report["missing"].is_array())
        throw std::runtime_error(source + ": report has no missing list");
    const std::string cell = report["cell"].get<std::string>();
    std::vector<std::string> out;
    for (const auto& item : report["missing"]) {
        auto text = [&](const char* field) {
            if (!item.is_object() || !item.contains(field) || !item[field].is_string() ||
                item[field].get<std::string>().empty())
                throw std::runtime_error(fmt::format("{}: a missing item has no {}: {}", source, field, item.dump()));
            return item[field].get<std::string>();
        };
        std::string what;
        if (item.contains("arc"))
            what = "the arc " + text("arc");
        else if (item.contains("constraint"))
            what = "the table " + text("constraint");
        else if (item.contains("constraints"))
            what = "every constraint table";
        else
            throw std::runtime_error(fmt::format("{}: a missing item names no arc, table or class: {}", source,
                                                 item.dump()));
        out.push_back(fmt::format("Left out: {} of {}, {}; signoff/pending {}.", what, cell, text("error"),
                                  text("key")));
    }
    return out;
}

bool holds_constraint_table(const std::string& liberty) {
    static const std::regex table(R"((^|[\s{;])(rise|fall)_constraint\s*\()");
    return std::regex_search(liberty, table);
}

std::vector<std::string> constraint_goals(const std::filesystem::path& configuration) {
    toml::table root;
    try {
        root = toml::parse_file(configuration.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(configuration.string() + ": does not parse: " + std::string(error.description()));
    }
    static const std::regex figure(R"(kit_median_error_\w+_constraints_pct)");
    std::vector<std::string> out;
    if (auto* goals = root["goal"].as_array()) {
        for (const auto& node : *goals) {
            auto* goal = node.as_table();
            if (!goal)
                throw std::runtime_error(configuration.string() + ": a [[goal]] is not a table");
            auto name = (*goal)["figure"].value<std::string>();
            if (name && std::regex_match(*name, figure))
                out.push_back(*name);
        }
    } else if (root.contains("goal")) {
        throw std::runtime_error(configuration.string() + ": goal is not an array of tables");
    }
    return out;
}

std::string goal_pairing(bool constraint_table, const std::vector<std::string>& goals) {
    if (constraint_table && goals.empty())
        return "the library holds a constraint table, and the configuration has no goal on its kit median";
    if (!constraint_table && !goals.empty())
        return "the configuration bounds " + goals.front() + ", and the library holds no constraint table";
    return {};
}

}
