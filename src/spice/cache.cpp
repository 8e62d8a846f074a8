#include "spice/cache.h"

#include <xxhash.h>

#include <unistd.h>

#include <atomic>
#include <cstdint>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>

namespace fs = std::filesystem;

namespace ebbage::spice {

namespace {

bool is_key(const std::string& key) {
    if (key.size() != 32)
        return false;
    for (char c : key)
        if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f')))
            return false;
    return true;
}

std::string hex(const unsigned char* bytes, std::size_t size) {
    static const char digits[] = "0123456789abcdef";
    std::string out;
    for (std::size_t i = 0; i < size; ++i) {
        out += digits[bytes[i] >> 4];
        out += digits[bytes[i] & 15];
    }
    return out;
}

}

std::string cache_key(const SessionKey& session, const Point& point) {
    XXH3_state_t* state = XXH3_createState();
    if (!state)
        throw std::bad_alloc();
    XXH3_128bits_reset(state);
    auto add = [state](const std::string& part) {
        const std::uint64_t size = part.size();
        XXH3_128bits_update(state, &size, sizeof size);
        XXH3_128bits_update(state, part.data(), part.size());
    };
    add(session.head);
    add(session.setup);
    add(session.spiceinit ? "spiceinit" : "");
    add(session.spiceinit.value_or(""));
    add(point.control);
    add(session.ngspice_version);
    XXH128_hash_t hash = XXH3_128bits_digest(state);
    XXH3_freeState(state);

    XXH128_canonical_t canonical;
    XXH128_canonicalFromHash(&canonical, hash);
    return hex(canonical.digest, sizeof canonical.digest);
}

std::string cache_key(const Deck& deck, const Point& point, const std::string& ngspice_version) {
    IncludeHasher includes;
    return cache_key(SessionKey{includes.keyed_head(deck.head), deck.setup, std::nullopt, ngspice_version}, point);
}

Cache::Cache(fs::path dir) : dir_(std::move(dir)) {}

fs::path Cache::entry(const std::string& key) const {
    if (!is_key(key))
        throw std::invalid_argument("'" + key + "' is not a cache key of 32 hex digits");
    return dir_ / key.substr(0, 2) / key;
}

std::optional<std::vector<std::string>> Cache::load(const std::string& key) const {
    std::ifstream in(entry(key), std::ios::binary);
    if (!in)
        return std::nullopt;
    std::ostringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();

    // the writer ends every line, so text that does not end in a newline was cut short
    if (text.empty() || text.back() != '\n')
        return std::nullopt;
    std::vector<std::string> lines;
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t end = text.find('\n', at);
        lines.push_back(text.substr(at, end - at));
        at = end + 1;
    }

    if (lines.size() < 2 || lines[0] != key)
        return std::nullopt;
    const std::string& count_text = lines[1];
    if (count_text.empty() || count_text.size() > 9 || count_text.find_first_not_of("0123456789") != std::string::npos)
        return std::nullopt;
    if (std::stoul(count_text) != lines.size() - 2)
        return std::nullopt;
    lines.erase(lines.begin(), lines.begin() + 2);
    return lines;
}

void Cache::store(const std::string& key, const std::vector<std::string>& lines) const {
    for (const auto& line : lines)
        if (line.find('\n') != std::string::npos)
            throw std::invalid_argument("cache line holds a newline: " + line);
    const fs::path path = entry(key);
    fs::create_directories(path.parent_path());

    // write under a name of this process and call, then rename, so a reader sees all or nothing
    static std::atomic<unsigned long> serial{0};
    const fs::path temporary =
        path.parent_path() / (key + ".tmp." + std::to_string(::getpid()) + "." + std::to_string(serial++));
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        out << key << '\n' << lines.size() << '\n';
        for (const auto& line : lines)
            out << line << '\n';
        out.close();
        if (!out) {
            std::error_code ignored;
            fs::remove(temporary, ignored);
            throw std::runtime_error("cannot write cache entry " + temporary.string());
        }
    }
    std::error_code error;
    fs::rename(temporary, path, error);
    if (error) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw std::runtime_error("cannot rename cache entry to " + path.string() + ": " + error.message());
    }
}

}
