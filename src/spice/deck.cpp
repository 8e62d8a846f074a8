#include "spice/deck.h"

#include <fmt/format.h>

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ebbage::spice {

std::string render(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    std::set<std::string> used;
    std::size_t at = 0;
    while (true) {
        std::size_t open = text.find("{{", at);
        if (open == std::string::npos) {
            out.append(text, at, std::string::npos);
            break;
        }
        std::size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw std::runtime_error("template has an unclosed {{ at offset " + std::to_string(open));
        out.append(text, at, open - at);
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error("template needs a value for {{" + name + "}}");
        out += found->second;
        used.insert(name);
        at = close + 2;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw std::runtime_error("template has no {{" + name + "}}");
    return out;
}

std::string read_template(const std::filesystem::path& file) {
    std::ifstream in(file);
    if (!in)
        throw std::runtime_error("cannot read deck template " + file.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string without_final_newline(std::string lines) {
    if (!lines.empty() && lines.back() == '\n')
        lines.pop_back();
    return lines;
}

std::string seconds(double value) {
    return fmt::format("{:.10g}", value);
}

}
