#pragma once

#include "spice/session.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace ebbage::spice {

// What a point's result depends on besides its control text. The head has each included file
// named by the hash of its text, and spiceinit holds the text of the session's .spiceinit when
// it has one.
struct SessionKey {
    std::string head;
    std::string setup;
    std::optional<std::string> spiceinit;
    std::string ngspice_version;
};

// 32 hex digits of the XXH3 128-bit hash of the session's key parts and the point's control text.
// Each part is hashed after its length, so that text moved from one part to the next gives
// another key.
std::string cache_key(const SessionKey& session, const Point& point);

// The key of a point of a session with no .spiceinit, reading every file that the head includes.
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
