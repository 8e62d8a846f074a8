#include "spice/session.h"

#include "spice/cache.h"

#include <fmt/format.h>
#include <xxhash.h>

#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <mutex>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace fs = std::filesystem;

namespace ebbage::spice {

namespace {

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t end = text.find('\n', at);
        if (end == std::string::npos)
            end = text.size();
        std::string line = text.substr(at, end - at);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(std::move(line));
        at = end + 1;
    }
    return lines;
}

std::vector<std::string> split_words(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim_left(const std::string& text) {
    std::size_t start = text.find_first_not_of(" \t");
    return start == std::string::npos ? std::string() : text.substr(start);
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool is_failed_measure(const std::string& line) { return starts_with(trim_left(line), "Error: measure"); }

// ngspice 45 reports a bad netlist line as a warning and carries on without the device, and a PWL
// whose times do not increase, as a pulse no wider than its ramps would need, as a warning before
// it simulates a waveform that no one asked for. Those warnings count as errors here along with
// everything it marks as an error.
bool is_error(const std::string& line) {
    const std::string text = trim_left(line);
    const std::string folded = lower(text);
    return starts_with(text, "Error") || starts_with(text, "ERROR") || contains(folded, "error:") ||
           starts_with(text, "doAnalyses:") || contains(folded, "timestep too small") ||
           contains(folded, "simulation(s) aborted") || contains(folded, "simulation interrupted due to error") ||
           contains(folded, "could not find a valid modelname") || contains(folded, "can't find model") ||
           (contains(folded, "is not a valid") && contains(folded, "ignored")) ||
           contains(folded, "non-increasing pwl time points");
}

bool is_name(const std::string& text) {
    if (text.empty())
        return false;
    for (char c : text)
        if (std::isspace(static_cast<unsigned char>(c)) || c == '#' || c == '=')
            return false;
    return true;
}

std::optional<double> number(const std::string& text) {
    double value = 0;
    const char* first = text.data();
    const char* last = first + text.size();
    auto [end, error] = std::from_chars(first, last, value);
    if (error != std::errc() || end != last || !std::isfinite(value))
        return std::nullopt;
    return value;
}

struct EbbLine {
    bool begin = false;
    std::string key;
    std::string tag;
    std::string kind;
    bool pass = false;
    std::map<std::string, double> values;
};

// Reads a line whose first word is "ebb". Returns nothing and says why when it is garbled.
std::optional<EbbLine> read_ebb(const std::vector<std::string>& words, std::string& why) {
    EbbLine line;
    if (words.size() < 2) {
        why = "ebb line without a key";
        return std::nullopt;
    }

    if (words[1] == "begin") {
        if (words.size() != 3) {
            why = "ebb begin line must hold one KEY#TAG";
            return std::nullopt;
        }
        std::size_t hash = words[2].find('#');
        if (hash == std::string::npos || !is_name(words[2].substr(0, hash)) || !is_name(words[2].substr(hash + 1))) {
            why = "ebb begin line has a bad KEY#TAG";
            return std::nullopt;
        }
        line.begin = true;
        line.key = words[2].substr(0, hash);
        line.tag = words[2].substr(hash + 1);
        return line;
    }

    std::size_t hash = words[1].find('#');
    line.key = words[1].substr(0, hash);
    if (hash != std::string::npos)
        line.tag = words[1].substr(hash + 1);
    if (!is_name(line.key) || (hash != std::string::npos && !is_name(line.tag))) {
        why = "ebb line has a bad key '" + words[1] + "'";
        return std::nullopt;
    }

    std::optional<std::string> status;
    for (std::size_t i = 2; i < words.size(); ++i) {
        std::size_t equals = words[i].find('=');
        if (equals == std::string::npos || equals == 0) {
            why = "ebb line has '" + words[i] + "', not NAME=VALUE";
            return std::nullopt;
        }
        std::string name = words[i].substr(0, equals);
        std::string value = words[i].substr(equals + 1);
        if (name == "kind" || name == "status") {
            std::string& field = name == "kind" ? line.kind : status.emplace();
            if (!field.empty()) {
                why = "ebb line gives " + name + " twice";
                return std::nullopt;
            }
            field = value;
            continue;
        }
        std::optional<double> parsed = number(value);
        if (!parsed) {
            why = "ebb line value " + name + "='" + value + "' is not a number";
            return std::nullopt;
        }
        if (!line.values.emplace(name, *parsed).second) {
            why = "ebb line gives " + name + " twice";
            return std::nullopt;
        }
    }

    if (line.kind.empty()) {
        why = "ebb line has no kind";
        return std::nullopt;
    }
    if (line.kind != "ref" && line.kind != "trial" && line.kind != "run" && line.kind != "result") {
        why = "ebb line has unknown kind '" + line.kind + "'";
        return std::nullopt;
    }
    if (!status || status->empty()) {
        why = "ebb line has no status";
        return std::nullopt;
    }
    if (*status != "pass" && *status != "fail") {
        why = "ebb line has status '" + *status + "', not pass or fail";
        return std::nullopt;
    }
    line.pass = *status == "pass";
    if ((line.kind == "result") != line.tag.empty()) {
        why = line.kind == "result" ? "ebb result line names a transient"
                                    : "ebb " + line.kind + " line names no transient";
        return std::nullopt;
    }
    return line;
}

struct Progress {
    bool seen = false;
    bool closed = false;
    bool failed = false;
    std::optional<std::string> open_tag;
    std::vector<std::string> measures;
    std::vector<int> measure_numbers;
};

std::string sanitised(const std::string& key) {
    std::string out;
    for (char c : key)
        out += std::isalnum(static_cast<unsigned char>(c)) || c == '.' || c == '_' || c == '-' ? c : '_';
    if (out != key || out.empty() || out[0] == '.')
        out += fmt::format("-{:016x}", XXH3_64bits(key.data(), key.size()));
    return out;
}

void write_text(const fs::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + file.string());
}

int wait_for(pid_t child) {
    int status = 0;
    while (::waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            throw std::runtime_error(std::string("waitpid failed: ") + std::strerror(errno));
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return 255;
}

class SpawnActions {
public:
    SpawnActions() { posix_spawn_file_actions_init(&actions_); }
    ~SpawnActions() { posix_spawn_file_actions_destroy(&actions_); }
    SpawnActions(const SpawnActions&) = delete;
    SpawnActions& operator=(const SpawnActions&) = delete;
    posix_spawn_file_actions_t* get() { return &actions_; }

private:
    posix_spawn_file_actions_t actions_;
};

std::vector<char*> pointers(std::vector<std::string>& texts) {
    std::vector<char*> out;
    for (auto& text : texts)
        out.push_back(text.data());
    out.push_back(nullptr);
    return out;
}

// The child changes folder before it starts, so the program is found here and named by its
// absolute path.
std::string executable(const std::string& name) {
    auto runnable = [](const fs::path& file) { return fs::is_regular_file(file) && ::access(file.c_str(), X_OK) == 0; };
    if (name.find('/') != std::string::npos) {
        fs::path file = fs::absolute(name);
        if (!runnable(file))
            throw std::runtime_error(name + " is not an executable file");
        return file.string();
    }
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        fs::path file = fs::absolute(fs::path(folder.empty() ? "." : folder) / name);
        if (runnable(file))
            return file.string();
    }
    throw std::runtime_error(name + " is not on PATH");
}

pid_t spawn(const std::string& program, std::vector<std::string> arguments, std::vector<std::string> environment,
            SpawnActions& actions) {
    arguments.insert(arguments.begin(), program);
    std::vector<char*> argv = pointers(arguments);
    std::vector<char*> envp = pointers(environment);

    // this process ignores SIGPIPE to see a closed instance as a failed write, and its children
    // must not inherit that
    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    sigset_t defaults;
    sigemptyset(&defaults);
    sigaddset(&defaults, SIGPIPE);
    posix_spawnattr_setsigdefault(&attributes, &defaults);
    posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETSIGDEF);
    pid_t child = 0;
    int error = ::posix_spawnp(&child, program.c_str(), actions.get(), &attributes, argv.data(), envp.data());
    posix_spawnattr_destroy(&attributes);
    if (error != 0)
        throw std::runtime_error("cannot start " + program + ": " + std::strerror(error));
    return child;
}

std::vector<std::string> session_environment() {
    std::vector<std::string> out;
    for (char** entry = environ; entry && *entry; ++entry)
        if (!starts_with(*entry, "OMP_NUM_THREADS="))
            out.emplace_back(*entry);
    out.emplace_back("OMP_NUM_THREADS=1");
    return out;
}

std::string joined(const std::vector<std::string>& lines) {
    std::string out;
    for (const auto& line : lines)
        out += line + '\n';
    return out;
}

void append_line(std::string& text, const std::string& part) {
    text += part;
    if (!part.empty() && part.back() != '\n')
        text += '\n';
}

struct IncludeLine {
    std::string directive;
    std::string path;
    std::string section;
};

// Reads a .include or .lib line that names a file, with the path quoted or bare. Returns nothing
// for any other line, and for a .lib line that opens a section of a library.
std::optional<IncludeLine> include_line(const std::string& line, const std::string& where) {
    const std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] != '.')
        return std::nullopt;
    std::size_t at = line.find_first_of(" \t\r\"'", start);
    if (at == std::string::npos)
        at = line.size();
    IncludeLine include;
    include.directive = line.substr(start, at - start);
    const std::string folded = lower(include.directive);
    const bool library = folded == ".lib";
    if (!library && folded != ".include" && folded != ".inc")
        return std::nullopt;

    // words
    std::vector<std::string> words;
    bool first_quoted = false;
    while (true) {
        at = line.find_first_not_of(" \t\r", at);
        if (at == std::string::npos)
            break;
        const char quote = line[at];
        if (quote == '"' || quote == '\'') {
            const std::size_t close = line.find(quote, at + 1);
            if (close == std::string::npos)
                throw std::runtime_error(where + " has an unclosed quote: " + line);
            first_quoted = first_quoted || words.empty();
            words.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
        } else {
            const std::size_t end = std::min(line.find_first_of(" \t\r", at), line.size());
            words.push_back(line.substr(at, end - at));
            at = end;
        }
    }

    if (library && words.size() == 1 && !first_quoted)
        return std::nullopt;
    if (words.size() != (library ? 2u : 1u) || words[0].empty())
        throw std::runtime_error(where + (library ? " must name one library and its section: "
                                                  : " must name one file: ") + line);
    include.path = words[0];
    if (library)
        include.section = words[1];
    return include;
}

// Every line of a large library is looked at, so only a line that starts with a dot is copied
// out and parsed.
template <typename Visit>
void for_each_directive(const std::string& text, Visit visit) {
    std::size_t at = 0;
    int number = 0;
    while (at < text.size()) {
        std::size_t end = text.find('\n', at);
        if (end == std::string::npos)
            end = text.size();
        ++number;
        const std::size_t first = text.find_first_not_of(" \t", at);
        if (first < end && text[first] == '.')
            visit(text.substr(at, end - at), number);
        at = end + 1;
    }
}

std::string with_origin(const std::runtime_error& error, const std::string& where) {
    return std::string(error.what()) + ", named on " + where;
}

// Hashes the length and text of FILE, then of each file that it includes in turn that this
// walk has not yet visited.
void hash_tree(const FileReader& read, const fs::path& file, std::set<fs::path>& visited, XXH3_state_t* state) {
    const std::string text = read(file);
    const std::uint64_t size = text.size();
    XXH3_128bits_update(state, &size, sizeof size);
    XXH3_128bits_update(state, text.data(), text.size());

    for_each_directive(text, [&](const std::string& line, int number) {
        const std::string where = fmt::format("line {} of {}", number, file.string());
        const std::optional<IncludeLine> include = include_line(line, where);
        if (!include)
            return;
        fs::path named(include->path);
        if (named.is_relative())
            named = file.parent_path() / named;
        if (!visited.insert(fs::absolute(named).lexically_normal()).second)
            return;
        try {
            hash_tree(read, named, visited, state);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(with_origin(error, where));
        }
    });
}

}

std::string read_whole_file(const fs::path& file) {
    std::error_code error;
    const fs::file_status status = fs::status(file, error);
    if (error)
        throw std::runtime_error("cannot read " + file.string() + ": " + error.message());
    if (!fs::is_regular_file(status))
        throw std::runtime_error("cannot read " + file.string() + ": not a regular file");
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot read " + file.string() + ": " + std::strerror(errno));
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad())
        throw std::runtime_error("cannot read " + file.string() + ": read failed");
    return buffer.str();
}

IncludeHasher::IncludeHasher(FileReader read) : read_(std::move(read)) {}

std::string IncludeHasher::tree_hash(const fs::path& file) {
    XXH3_state_t* state = XXH3_createState();
    if (!state)
        throw std::bad_alloc();
    XXH3_128bits_reset(state);
    std::set<fs::path> visited{fs::absolute(file).lexically_normal()};
    try {
        hash_tree(read_, file, visited, state);
    } catch (...) {
        XXH3_freeState(state);
        throw;
    }
    const XXH128_hash_t hash = XXH3_128bits_digest(state);
    XXH3_freeState(state);
    return fmt::format("{:016x}{:016x}", hash.high64, hash.low64);
}

const std::string& IncludeHasher::library_hash(const fs::path& library) {
    const fs::path absolute = fs::absolute(library).lexically_normal();
    auto found = libraries_.find(absolute);
    if (found == libraries_.end())
        found = libraries_.emplace(absolute, tree_hash(library)).first;
    return found->second;
}

std::string IncludeHasher::keyed_head(const std::string& head) {
    std::string keyed;
    std::size_t at = 0;
    int number = 0;
    while (at < head.size()) {
        std::size_t end = head.find('\n', at);
        const bool ended = end != std::string::npos;
        if (!ended)
            end = head.size();
        const std::string line = head.substr(at, end - at);
        at = end + 1;
        ++number;

        const std::string where = fmt::format("line {} of the deck head", number);
        const std::optional<IncludeLine> include = include_line(line, where);
        if (!include) {
            keyed += line;
        } else {
            const fs::path file(include->path);
            if (file.is_relative())
                throw std::runtime_error(where + " names " + include->path +
                                         " by a relative path, which each session would take from its own run "
                                         "folder; name it by an absolute path");
            std::string hash;
            try {
                hash = include->section.empty() ? tree_hash(file) : library_hash(file);
            } catch (const std::runtime_error& error) {
                throw std::runtime_error(with_origin(error, where));
            }
            keyed += include->directive + " " + hash;
            if (!include->section.empty())
                keyed += " " + include->section;
        }
        if (ended)
            keyed += '\n';
    }
    return keyed;
}

std::vector<PointResult> parse_session(const std::string& output, const std::vector<std::string>& keys,
                                       int exit_status) {
    std::vector<PointResult> results(keys.size());
    std::vector<Progress> progress(keys.size());
    std::map<std::string, std::size_t> index;
    for (std::size_t i = 0; i < keys.size(); ++i) {
        results[i].key = keys[i];
        if (!index.emplace(keys[i], i).second) {
            for (std::size_t j = 0; j <= i; ++j)
                if (keys[j] == keys[i]) {
                    progress[j].failed = true;
                    results[j].error = "key " + keys[i] + " is listed twice in the session";
                }
        }
    }

    auto fail = [&](std::size_t i, const std::string& why) {
        if (!progress[i].failed) {
            progress[i].failed = true;
            results[i].error = why;
        }
    };
    auto fail_all = [&](const std::string& why) {
        for (std::size_t i = 0; i < keys.size(); ++i)
            fail(i, why);
    };
    auto at_line = [](int number, const std::string& line, const std::string& why) {
        return fmt::format("{} (line {}: {})", why, number, line);
    };

    std::optional<std::size_t> current;
    auto close_unfinished = [&](int number, const std::string& line) {
        if (current && !progress[*current].closed)
            fail(*current, at_line(number, line, "point " + keys[*current] + " has no result line"));
        current.reset();
    };

    const std::vector<std::string> lines = split_lines(output);
    for (std::size_t n = 0; n < lines.size(); ++n) {
        const std::string& line = lines[n];
        const int number = static_cast<int>(n) + 1;
        const std::vector<std::string> words = split_words(line);

        if (!words.empty() && words[0] == "ebb") {
            std::string why;
            std::optional<EbbLine> ebb = read_ebb(words, why);
            auto found = ebb ? index.find(ebb->key) : index.end();
            if (ebb && found == index.end())
                why = "ebb line for key " + ebb->key + " that the session does not hold";
            if (!ebb || found == index.end()) {
                if (current) {
                    results[*current].lines.push_back(line);
                    fail(*current, at_line(number, line, why));
                } else {
                    fail_all(at_line(number, line, why));
                }
                continue;
            }

            const std::size_t i = found->second;
            if (current != i) {
                close_unfinished(number, line);
                if (progress[i].seen)
                    fail(i, at_line(number, line, "point " + keys[i] + " appears twice"));
                progress[i].seen = true;
                current = i;
            }
            PointResult& result = results[i];
            Progress& state = progress[i];
            result.lines.push_back(line);

            if (ebb->begin) {
                if (state.open_tag)
                    fail(i, at_line(number, line,
                                    "transient " + keys[i] + "#" + *state.open_tag + " has no verdict line"));
                state.open_tag = ebb->tag;
                state.measures.clear();
                state.measure_numbers.clear();
                ++result.transients;
                continue;
            }

            if (ebb->kind == "result") {
                if (state.open_tag)
                    fail(i, at_line(number, line,
                                    "transient " + keys[i] + "#" + *state.open_tag + " has no verdict line"));
                state.open_tag.reset();
                result.pass = ebb->pass;
                result.values = ebb->values;
                state.closed = true;
                current.reset();
                continue;
            }

            if (state.open_tag != ebb->tag) {
                fail(i, at_line(number, line, "verdict line without its ebb begin line"));
            } else {
                Trial trial;
                trial.tag = ebb->tag;
                trial.kind = ebb->kind;
                trial.pass = ebb->pass;
                trial.values = ebb->values;
                if (!state.measures.empty()) {
                    if (ebb->kind == "trial" && !ebb->pass)
                        trial.forgiven = state.measures;
                    else
                        fail(i, at_line(state.measure_numbers.front(), state.measures.front(),
                                        fmt::format("failed measure on {} transient {}#{} judged {}", ebb->kind,
                                                    keys[i], ebb->tag, ebb->pass ? "pass" : "fail")));
                }
                result.trials.push_back(std::move(trial));
            }
            state.open_tag.reset();
            state.measures.clear();
            state.measure_numbers.clear();
            continue;
        }

        // a measure of a vector that the deck did not save fails on every trial alike, so it is
        // never forgiven
        if (is_failed_measure(line) && contains(line, "no such vector")) {
            const std::string why = at_line(number, line, "a measure reads a vector that the deck does not save");
            if (current) {
                results[*current].lines.push_back(line);
                fail(*current, why);
            } else {
                fail_all(why);
            }
            continue;
        }

        if (is_failed_measure(line)) {
            if (!current) {
                fail_all(at_line(number, line, "failed measure outside any point"));
            } else {
                results[*current].lines.push_back(line);
                Progress& state = progress[*current];
                if (state.open_tag) {
                    state.measures.push_back(line);
                    state.measure_numbers.push_back(number);
                } else {
                    fail(*current, at_line(number, line, "failed measure outside any transient"));
                }
            }
            continue;
        }

        if (is_error(line)) {
            if (current) {
                results[*current].lines.push_back(line);
                fail(*current, at_line(number, line, "ngspice error"));
            } else {
                fail_all(at_line(number, line, "ngspice error outside any point"));
            }
            continue;
        }

        if (current)
            results[*current].lines.push_back(line);
    }
    close_unfinished(static_cast<int>(lines.size()), "end of output");

    for (std::size_t i = 0; i < keys.size(); ++i)
        if (!progress[i].seen)
            fail(i, "no output for point " + keys[i]);
    if (exit_status != 0)
        fail_all(fmt::format("ngspice exited with status {}", exit_status));
    for (std::size_t i = 0; i < keys.size(); ++i)
        results[i].ok = !progress[i].failed;
    return results;
}

std::string session_text(const Deck& deck, const std::vector<Point>& points) {
    std::string text;
    append_line(text, deck.head);
    text += ".control\nset num_threads=1\n";
    append_line(text, deck.setup);
    for (const auto& point : points)
        append_line(text, point.control);
    text += ".endc\n.end\n";
    return text;
}

std::string batch_script(const std::vector<Point>& points) {
    // ngspice sources a file that starts with *ng_script as commands alone, so the circuit that
    // the instance holds stays the current one
    std::string text = "*ng_script\n.control\n";
    for (const auto& point : points)
        append_line(text, point.control);
    text += ".endc\n";
    return text;
}

// One ngspice in pipe mode in its run folder. Commands go to its standard input, each group
// followed by an echo of a marker, and its output is read up to the marker's line.
struct Instance {
    std::string identity;
    pid_t pid = -1;
    int input = -1;
    int output = -1;
    std::string pending;
    int marks = 0;
    bool ended = false;
    int status = 0;

    Instance(const std::string& program, const std::string& line_buffer, const std::vector<std::string>& environment,
             const fs::path& folder, std::string identity_text)
        : identity(std::move(identity_text)) {
        int to_child[2], from_child[2];
        if (::pipe2(to_child, O_CLOEXEC) != 0)
            throw std::runtime_error(std::string("pipe failed: ") + std::strerror(errno));
        if (::pipe2(from_child, O_CLOEXEC) != 0) {
            ::close(to_child[0]);
            ::close(to_child[1]);
            throw std::runtime_error(std::string("pipe failed: ") + std::strerror(errno));
        }
        SpawnActions actions;
        posix_spawn_file_actions_adddup2(actions.get(), to_child[0], 0);
        posix_spawn_file_actions_adddup2(actions.get(), from_child[1], 1);
        posix_spawn_file_actions_adddup2(actions.get(), from_child[1], 2);
        posix_spawn_file_actions_addchdir_np(actions.get(), folder.c_str());
        try {
            pid = spawn(line_buffer, {"-oL", program, "-p"}, environment, actions);
        } catch (...) {
            for (int end : {to_child[0], to_child[1], from_child[0], from_child[1]})
                ::close(end);
            throw;
        }
        ::close(to_child[0]);
        ::close(from_child[1]);
        input = to_child[1];
        output = from_child[0];
    }

    ~Instance() {
        if (input >= 0)
            ::close(input);
        if (output >= 0)
            ::close(output);
        if (pid > 0)
            wait_for(pid);
    }

    Instance(const Instance&) = delete;
    Instance& operator=(const Instance&) = delete;

    // Everything that ngspice printed for the commands, without the marker. An instance that
    // ends on the way gives what it printed until then, and is marked as ended with its status.
    std::string command(const std::string& lines) {
        const std::string marker = fmt::format("ebbage-mark-{}", ++marks);
        const std::string text = lines + "echo " + marker + "\n";
        std::size_t written = 0;
        while (written < text.size() && !ended) {
            ssize_t count = ::write(input, text.data() + written, text.size() - written);
            if (count < 0 && errno == EINTR)
                continue;
            if (count < 0)
                break;
            written += static_cast<std::size_t>(count);
        }

        std::string out;
        char buffer[65536];
        while (true) {
            std::size_t newline;
            while ((newline = pending.find('\n')) != std::string::npos) {
                std::string line = pending.substr(0, newline);
                pending.erase(0, newline + 1);
                std::string bare = line;
                if (!bare.empty() && bare.back() == '\r')
                    bare.pop_back();
                if (bare == marker)
                    return out;
                out += line + '\n';
            }
            ssize_t got = ::read(output, buffer, sizeof buffer);
            if (got < 0 && errno == EINTR)
                continue;
            if (got <= 0)
                break;
            pending.append(buffer, static_cast<std::size_t>(got));
        }
        out += pending;
        pending.clear();
        ended = true;
        status = wait_for(pid);
        pid = -1;
        return out;
    }
};

bool progress_due(int before, int after, int total) {
    if (total < 10 || after >= total)
        return false;
    return 10 * static_cast<long long>(after) / total > 10 * static_cast<long long>(before) / total;
}

RoundProgress::RoundProgress(std::ostream& out, std::string name) : out_(out), name_(std::move(name)) {}

void RoundProgress::start_round() {
    std::lock_guard<std::mutex> lock(mutex_);
    if (open_)
        print();
    open_round();
}

void RoundProgress::end_round() {
    std::lock_guard<std::mutex> lock(mutex_);
    if (open_)
        print();
    open_ = false;
}

void RoundProgress::add(int points) {
    if (points <= 0)
        return;
    std::lock_guard<std::mutex> lock(mutex_);
    if (!open_)
        open_round();
    total_ += points;
}

void RoundProgress::finish(int points, int transients) {
    std::lock_guard<std::mutex> lock(mutex_);
    const int before = done_;
    done_ += points;
    transients_ += transients;
    if (progress_due(before, done_, total_))
        print();
}

void RoundProgress::open_round() {
    ++round_;
    done_ = 0;
    total_ = 0;
    open_ = true;
}

void RoundProgress::print() {
    out_ << fmt::format("{}: round {}, {} of {} points, {} left, {} transients so far\n", name_, round_, done_,
                        total_, total_ - done_, transients_)
         << std::flush;
}

Runner::Runner(RunOptions options, FileReader read) : options_(std::move(options)), includes_(std::move(read)) {
    // a write to an instance that has ended must fail, not end this process
    ::signal(SIGPIPE, SIG_IGN);
}

Runner::~Runner() = default;

const std::string& Runner::ngspice_version() {
    if (!version_.empty())
        return version_;

    int pipe_ends[2];
    if (::pipe2(pipe_ends, O_CLOEXEC) != 0)
        throw std::runtime_error(std::string("pipe failed: ") + std::strerror(errno));
    SpawnActions actions;
    posix_spawn_file_actions_addopen(actions.get(), 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_adddup2(actions.get(), pipe_ends[1], 1);
    posix_spawn_file_actions_adddup2(actions.get(), pipe_ends[1], 2);
    pid_t child = 0;
    try {
        child = spawn(executable(options_.ngspice), {"-v"}, session_environment(), actions);
    } catch (...) {
        ::close(pipe_ends[0]);
        ::close(pipe_ends[1]);
        throw;
    }
    ::close(pipe_ends[1]);

    std::string output;
    char buffer[4096];
    while (true) {
        ssize_t got = ::read(pipe_ends[0], buffer, sizeof buffer);
        if (got < 0 && errno == EINTR)
            continue;
        if (got <= 0)
            break;
        output.append(buffer, static_cast<std::size_t>(got));
    }
    ::close(pipe_ends[0]);
    int status = wait_for(child);

    for (const auto& line : split_lines(output)) {
        std::size_t at = line.find("ngspice-");
        if (at != std::string::npos && at + 8 < line.size() && std::isdigit(static_cast<unsigned char>(line[at + 8]))) {
            std::size_t start = line.find_first_not_of("* \t");
            std::size_t end = line.find_last_not_of(" \t");
            version_ = line.substr(start, end - start + 1);
            return version_;
        }
    }
    throw std::runtime_error(fmt::format("{} -v (status {}) names no ngspice version", options_.ngspice, status));
}

std::vector<PointResult> Runner::run(const Deck& deck, const std::vector<Point>& points) {
    const auto start = std::chrono::steady_clock::now();
    if (options_.jobs < 1)
        throw std::invalid_argument(fmt::format("jobs is {}, at least 1 is needed", options_.jobs));
    if (options_.points_per_session < 1)
        throw std::invalid_argument(
            fmt::format("points_per_session is {}, at least 1 is needed", options_.points_per_session));
    if (options_.batches_per_worker < 1)
        throw std::invalid_argument(
            fmt::format("batches_per_worker is {}, at least 1 is needed", options_.batches_per_worker));
    if (options_.transients_per_load < 1)
        throw std::invalid_argument(
            fmt::format("transients_per_load is {}, at least 1 is needed", options_.transients_per_load));
    std::set<std::string> seen;
    for (const auto& point : points) {
        if (!is_name(point.key))
            throw std::invalid_argument("point key '" + point.key + "' is empty or holds a space, # or =");
        if (!seen.insert(point.key).second)
            throw std::invalid_argument("point key " + point.key + " is given twice");
        // ngspice 45 drops an option command in a sourced script without a word, so such a point
        // would run at the instance's earlier settings
        for (const auto& line : split_lines(point.control)) {
            const std::vector<std::string> words = split_words(line);
            if (!words.empty() && (lower(words[0]) == "option" || lower(words[0]) == "options"))
                throw std::invalid_argument("point " + point.key + " holds '" + line +
                                            "', which a loaded instance ignores; set the variable instead");
        }
    }

    std::vector<PointResult> results(points.size());
    for (std::size_t i = 0; i < points.size(); ++i)
        results[i].key = points[i].key;
    if (progress_)
        progress_->add(static_cast<int>(points.size()));

    auto over_limit = [&](std::size_t i, PointResult& result) {
        const int limit = points[i].transient_limit;
        if (limit > 0 && result.transients > limit && result.ok) {
            result.ok = false;
            result.error = fmt::format("{} transients, more than the {} allowed", result.transients, limit);
        }
    };

    // read .spiceinit once, so that each worker gets the text that keys its results
    std::optional<std::string> spiceinit;
    if (!points.empty() && !options_.spiceinit.empty())
        spiceinit = read_whole_file(options_.spiceinit);

    // cached points
    std::optional<Cache> cache;
    SessionKey session;
    std::vector<std::string> cache_keys(points.size());
    std::vector<std::size_t> pending;
    int cached = 0;
    if (options_.use_cache && !points.empty()) {
        cache.emplace(options_.cache_dir);
        session = SessionKey{includes_.keyed_head(deck.head), deck.setup, spiceinit, ngspice_version()};
    }
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (cache) {
            cache_keys[i] = cache_key(session, points[i]);
            if (auto lines = cache->load(cache_keys[i])) {
                PointResult replay = parse_session(joined(*lines), {points[i].key}, 0).front();
                if (replay.ok) {
                    replay.cached = true;
                    over_limit(i, replay);
                    results[i] = std::move(replay);
                    ++cached;
                    continue;
                }
            }
        }
        pending.push_back(i);
    }
    if (progress_ && cached > 0)
        progress_->finish(cached, 0);

    // batches
    std::vector<std::vector<std::size_t>> chunks;
    // a kept instance costs nothing more for a batch, so batches are cut small
    const std::size_t jobs = static_cast<std::size_t>(std::max(1, options_.jobs));
    const std::size_t batches = jobs * static_cast<std::size_t>(options_.batches_per_worker);
    const std::size_t per_session = std::max<std::size_t>(
        1, std::min(static_cast<std::size_t>(options_.points_per_session), (pending.size() + batches - 1) / batches));
    for (std::size_t at = 0; at < pending.size(); at += per_session)
        chunks.emplace_back(pending.begin() + at, pending.begin() + std::min(pending.size(), at + per_session));

    // An instance is kept while its head, the text of every file that the head includes, its
    // setup and its .spiceinit stay the same. A head whose files cannot be read is never kept,
    // and its load fails the points of the batch.
    std::string identity;
    if (!chunks.empty()) {
        try {
            identity = session.head.empty() ? includes_.keyed_head(deck.head) : session.head;
        } catch (const std::runtime_error&) {
            identity = fmt::format("unreadable head {}", stats_.sessions);
        }
        identity += '\0' + deck.setup + '\0' + spiceinit.value_or("");
    }

    // ngspice buffers stdout in a file but writes stderr at once, so an error would land among
    // lines printed earlier. stdbuf makes stdout line buffered to keep the two in order.
    const std::string program = chunks.empty() ? std::string() : executable(options_.ngspice);
    const std::string line_buffer = chunks.empty() ? std::string() : executable("stdbuf");
    const std::vector<std::string> environment = session_environment();
    // a run uses every instance that it finds loaded, and starts new ones by its points
    if (idle_.size() < jobs)
        idle_.resize(jobs);
    std::vector<std::size_t> slots;
    for (std::size_t w = 0; w < jobs; ++w)
        if (idle_[w] && idle_[w]->identity == identity)
            slots.push_back(w);
    std::size_t expected = 0;
    for (std::size_t i : pending)
        expected += static_cast<std::size_t>(std::max(1, points[i].expected_transients));
    const std::size_t per_load = static_cast<std::size_t>(options_.transients_per_load);
    const std::size_t wanted = std::max(slots.size(), (expected + per_load - 1) / per_load);
    for (std::size_t w = 0; w < jobs && slots.size() < wanted; ++w)
        if (std::find(slots.begin(), slots.end(), w) == slots.end())
            slots.push_back(w);
    const int workers = static_cast<int>(std::min(slots.size(), chunks.size()));
    std::mutex mutex;
    std::size_t next_chunk = 0;
    std::exception_ptr failure;
    Stats spent;

    auto work = [&](std::size_t worker) {
        try {
            const fs::path folder = options_.run_root / ("w" + std::to_string(worker));
            fs::create_directories(folder);
            const fs::path spiceinit_file = folder / ".spiceinit";
            const fs::path deck_file = fs::absolute(folder / "session.sp");
            const fs::path log_file = fs::absolute(folder / "session.log");
            std::unique_ptr<Instance>& instance = idle_[worker];
            Stats mine;

            while (true) {
                std::vector<std::size_t> chunk;
                {
                    std::lock_guard<std::mutex> lock(mutex);
                    if (failure || next_chunk == chunks.size())
                        break;
                    chunk = chunks[next_chunk++];
                }

                std::vector<Point> batch;
                std::vector<std::string> keys;
                for (std::size_t i : chunk) {
                    batch.push_back(points[i]);
                    keys.push_back(points[i].key);
                }
                write_text(deck_file, session_text(deck, batch));

                // load
                std::string log;
                bool loaded = true;
                if (!instance || instance->identity != identity) {
                    instance.reset();
                    if (spiceinit)
                        write_text(spiceinit_file, *spiceinit);
                    else
                        fs::remove(spiceinit_file);
                    std::string head = deck.head;
                    append_line(head, ".end");
                    write_text(folder / "head.sp", head);
                    write_text(folder / "setup.sp", batch_script({{"setup", "set num_threads=1\n" + deck.setup}}));
                    const auto loading = std::chrono::steady_clock::now();
                    instance =
                        std::make_unique<Instance>(program, line_buffer, environment, fs::absolute(folder), identity);
                    log = instance->command("set noaskquit\nsource head.sp\nsource setup.sp\n");
                    mine.load_seconds +=
                        std::chrono::duration<double>(std::chrono::steady_clock::now() - loading).count();
                    ++mine.loads;
                    for (const auto& line : split_lines(log))
                        loaded = loaded && !is_error(line) && !is_failed_measure(line);
                    loaded = loaded && !instance->ended;
                }

                // batch
                std::vector<PointResult> outcome;
                if (loaded) {
                    write_text(folder / "batch.sp", batch_script(batch));
                    const auto running = std::chrono::steady_clock::now();
                    log += instance->command("source batch.sp\n");
                    mine.batch_seconds +=
                        std::chrono::duration<double>(std::chrono::steady_clock::now() - running).count();
                    outcome = parse_session(log, keys, instance->ended ? instance->status : 0);
                    if (instance->ended && instance->status == 0)
                        for (auto& result : outcome)
                            if (result.ok) {
                                result.ok = false;
                                result.error = "ngspice ended before the end of its batch";
                            }
                } else {
                    outcome = parse_session(log, keys, instance->ended ? instance->status : 0);
                    for (auto& result : outcome)
                        if (result.ok) {
                            result.ok = false;
                            result.error = "ngspice could not load the deck head";
                        }
                }
                write_text(log_file, log);

                // an error line fails every point of its batch, since the instance may have run
                // the points after it on a changed circuit
                const std::vector<std::string> lines = split_lines(log);
                bool erred = false;
                for (std::size_t n = 0; n < lines.size() && !erred; ++n) {
                    const std::string& line = lines[n];
                    if (!is_error(line) || (is_failed_measure(line) && !contains(line, "no such vector")))
                        continue;
                    erred = true;
                    for (auto& result : outcome)
                        if (result.ok) {
                            result.ok = false;
                            result.error =
                                fmt::format("ngspice printed an error in the batch (line {}: {})", n + 1, line);
                        }
                }

                int transients = 0;
                for (std::size_t k = 0; k < chunk.size(); ++k) {
                    PointResult& result = outcome[k];
                    transients += result.transients;
                    over_limit(chunk[k], result);
                    if (result.ok && cache)
                        cache->store(cache_keys[chunk[k]], result.lines);
                    // a point that ran and gave no value, a search that did not bracket or was
                    // not monotonic, keeps its deck and log as a failed one does
                    if (result.ok && result.pass)
                        continue;
                    const fs::path kept = options_.run_root / "failed" / sanitised(result.key);
                    fs::create_directories(kept);
                    fs::copy_file(deck_file, kept / "session.sp", fs::copy_options::overwrite_existing);
                    fs::copy_file(log_file, kept / "session.log", fs::copy_options::overwrite_existing);
                    if (!result.ok)
                        result.error += " (deck and log kept in " + kept.string() + ")";
                }
                // an instance that printed an error line may hold a changed circuit
                if (!loaded || instance->ended || erred)
                    instance.reset();
                ++mine.sessions;
                mine.transients += transients;
                if (progress_)
                    progress_->finish(static_cast<int>(chunk.size()), transients);

                std::lock_guard<std::mutex> lock(mutex);
                for (std::size_t k = 0; k < chunk.size(); ++k)
                    results[chunk[k]] = std::move(outcome[k]);
            }

            std::lock_guard<std::mutex> lock(mutex);
            spent.sessions += mine.sessions;
            spent.transients += mine.transients;
            spent.loads += mine.loads;
            spent.load_seconds += mine.load_seconds;
            spent.batch_seconds += mine.batch_seconds;
        } catch (...) {
            std::lock_guard<std::mutex> lock(mutex);
            if (!failure)
                failure = std::current_exception();
        }
    };

    std::vector<std::thread> threads;
    for (int worker = 0; worker < workers; ++worker)
        threads.emplace_back(work, slots[static_cast<std::size_t>(worker)]);
    for (auto& thread : threads)
        thread.join();

    stats_.sessions += spent.sessions;
    stats_.points += static_cast<int>(points.size());
    stats_.cached_points += cached;
    stats_.transients += spent.transients;
    stats_.loads += spent.loads;
    stats_.load_seconds += spent.load_seconds;
    stats_.batch_seconds += spent.batch_seconds;
    stats_.seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (failure)
        std::rethrow_exception(failure);
    return results;
}

}
