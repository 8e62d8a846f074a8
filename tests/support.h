#pragma once

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace ebbage::testing {

// Cases and fixtures are read from the working directory, which ctest sets to the source root.
inline std::filesystem::path fixture(const std::string& name)
{
    return std::filesystem::current_path() / "tests" / "fixtures" / name;
}

// The call must throw Error, std::runtime_error unless named, with every piece in its message.
template <typename Error = std::runtime_error>
void expect_error(const std::function<void()>& call, const std::vector<std::string>& pieces)
{
    try {
        call();
    } catch (const Error& error) {
        const std::string message = error.what();
        for (const auto& piece : pieces) {
            EXPECT_NE(message.find(piece), std::string::npos) << "message lacks '" << piece << "': " << message;
        }
        return;
    } catch (const std::exception& error) {
        ADD_FAILURE() << "wrong exception type: " << error.what();
        return;
    }
    ADD_FAILURE() << "no exception thrown";
}

}
