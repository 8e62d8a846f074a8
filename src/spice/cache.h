#pragma once

#include "spice/session.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace ebbage::spice {

// 32 hex digits of the XXH3 128-bit hash of the deck head, the session setup, the point's
// control text and the ngspice version string. The parts are hashed with a NUL after each, so
// that text moved from one part to the next gives another key.
std::string cache_key(const Deck& deck, const Point& point, const std::string& ngspice_version);

// Point results stored as their raw session lines, one file per key at DIR/AB/KEY. A file holds
// its key, its line count and the lines. load() returns nothing for an absent or torn entry.
class Cache {
public:
    explicit Cache(std::filesystem::path dir);

    std::optional<std::vector<std::string>> load(const std::string& key) const;
    void store(const std::string& key, const std::vector<std::string>& lines) const;
    std::filesystem::path entry(const std::string& key) const;

private:
    std::filesystem::path dir_;
};

}
