#include "spice/cache.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <fstream>
#include <set>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;
using namespace ebbage::spice;

namespace {

// one folder per process, so that builds running the tests at once do not share run folders
const fs::path test_root = fs::path(testing::TempDir()) / ("ebbage_cache_test_" + std::to_string(::getpid()));

class RemoveWhenPassed : public testing::Environment {
public:
    void TearDown() override {
        if (testing::UnitTest::GetInstance()->Passed())
            fs::remove_all(test_root);
    }
};

testing::Environment* const cleanup = testing::AddGlobalTestEnvironment(new RemoveWhenPassed);

fs::path fresh_folder(const std::string& name) {
    fs::path folder = test_root / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::string read(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void write(const fs::path& file, const std::string& text) {
    std::ofstream(file, std::ios::binary | std::ios::trunc) << text;
}

const Deck deck{"* rc testbench\nr1 in out 1k\n", "let vdd = 1\n"};
const Point point{"p0", "echo \"ebb begin p0#ref\"\ntran 2p 600p\n"};
const std::string version = "ngspice-45 : Circuit level simulation program";
const std::vector<std::string> lines{"ebb begin p0#ref", "", "Error: measure  tcq  trig(TARG) : out of interval",
                                     "ebb p0 kind=result status=pass"};

// keys

TEST(CacheKey, IsThirtyTwoLowerHexDigitsAndStable) {
    std::string key = cache_key(deck, point, version);
    ASSERT_EQ(key.size(), 32u);
    EXPECT_EQ(key.find_first_not_of("0123456789abcdef"), std::string::npos) << key;
    EXPECT_EQ(cache_key(deck, point, version), key);
}

TEST(CacheKey, ChangesWithEveryPart) {
    std::set<std::string> keys{cache_key(deck, point, version),
                               cache_key({deck.head + "c1 out 0 1f\n", deck.setup}, point, version),
                               cache_key({deck.head, "let vdd = 1.8\n"}, point, version),
                               cache_key(deck, {point.key, point.control + "tran 2p 700p\n"}, version),
                               cache_key(deck, point, "ngspice-44 : Circuit level simulation program")};
    EXPECT_EQ(keys.size(), 5u);
}

TEST(CacheKey, TextMovedAcrossPartsIsAnotherKey) {
    EXPECT_NE(cache_key({"a\nb\n", ""}, point, version), cache_key({"a\n", "b\n"}, point, version));
    EXPECT_NE(cache_key({deck.head, "x\n"}, {"p0", ""}, version), cache_key({deck.head, ""}, {"p0", "x\n"}, version));
}

TEST(CacheKey, IgnoresThePointName) {
    EXPECT_EQ(cache_key(deck, {"p0", point.control}, version), cache_key(deck, {"p9", point.control}, version));
}

// entries

TEST(Cache, StoresAndLoads) {
    fs::path folder = fresh_folder("round");
    Cache cache(folder);
    std::string key = cache_key(deck, point, version);
    EXPECT_FALSE(cache.load(key));
    cache.store(key, lines);
    auto loaded = cache.load(key);
    ASSERT_TRUE(loaded);
    EXPECT_EQ(*loaded, lines);
    EXPECT_EQ(cache.entry(key), folder / key.substr(0, 2) / key);
    EXPECT_EQ(read(cache.entry(key)), key + "\n4\nebb begin p0#ref\n\nError: measure  tcq  trig(TARG) : out of interval\n"
                                              "ebb p0 kind=result status=pass\n");
}

TEST(Cache, StoresNoLines) {
    Cache cache(fresh_folder("none"));
    std::string key(32, 'a');
    cache.store(key, {});
    auto loaded = cache.load(key);
    ASSERT_TRUE(loaded);
    EXPECT_TRUE(loaded->empty());
}

TEST(Cache, LeavesNoTemporaryFiles) {
    fs::path folder = fresh_folder("temporary");
    Cache cache(folder);
    std::string key = cache_key(deck, point, version);
    cache.store(key, lines);
    cache.store(key, lines);
    int files = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        files += entry.is_regular_file();
    EXPECT_EQ(files, 1);
}

TEST(Cache, ConcurrentStoresLeaveAWholeEntry) {
    Cache cache(fresh_folder("concurrent"));
    std::string key = cache_key(deck, point, version);
    std::vector<std::thread> threads;
    for (int i = 0; i < 4; ++i)
        threads.emplace_back([&] {
            for (int n = 0; n < 20; ++n)
                cache.store(key, lines);
        });
    for (auto& thread : threads)
        thread.join();
    auto loaded = cache.load(key);
    ASSERT_TRUE(loaded);
    EXPECT_EQ(*loaded, lines);
}

TEST(Cache, RefusesKeysThatAreNotThirtyTwoHexDigits) {
    Cache cache(fresh_folder("keys"));
    for (std::string key : {std::string(31, 'a'), std::string(33, 'a'), std::string(32, 'A'),
                            "../" + std::string(29, 'a'), std::string(31, 'a') + "g", std::string()}) {
        EXPECT_THROW(cache.entry(key), std::invalid_argument) << key;
        EXPECT_THROW(cache.load(key), std::invalid_argument) << key;
        EXPECT_THROW(cache.store(key, lines), std::invalid_argument) << key;
    }
}

TEST(Cache, RefusesLinesHoldingNewlines) {
    Cache cache(fresh_folder("newline"));
    EXPECT_THROW(cache.store(std::string(32, 'b'), {"two\nlines"}), std::invalid_argument);
}

// torn entries

struct Tear {
    const char* name;
    std::string (*apply)(const std::string& whole, const std::string& key);
};

std::string body(const std::string& whole, const std::string& key) { return whole.substr(key.size() + 3); }

const Tear tears[] = {
    {"empty", [](const std::string&, const std::string&) { return std::string(); }},
    {"key_only", [](const std::string&, const std::string& key) { return key + "\n"; }},
    {"cut_mid_line", [](const std::string& whole, const std::string&) { return whole.substr(0, whole.size() - 5); }},
    {"last_line_lost",
     [](const std::string& whole, const std::string&) { return whole.substr(0, whole.rfind('\n', whole.size() - 2) + 1); }},
    {"half", [](const std::string& whole, const std::string&) { return whole.substr(0, whole.size() / 2); }},
    {"extra_line", [](const std::string& whole, const std::string&) { return whole + "ebb p0 kind=result status=pass\n"; }},
    {"wrong_key",
     [](const std::string& whole, const std::string&) { return std::string(32, '0') + whole.substr(whole.find('\n')); }},
    {"count_low", [](const std::string& whole, const std::string& key) { return key + "\n3\n" + body(whole, key); }},
    {"count_high", [](const std::string& whole, const std::string& key) { return key + "\n5\n" + body(whole, key); }},
    {"count_garbled", [](const std::string& whole, const std::string& key) { return key + "\n4x\n" + body(whole, key); }},
    {"count_negative", [](const std::string& whole, const std::string& key) { return key + "\n-4\n" + body(whole, key); }},
};

class TornEntry : public testing::TestWithParam<Tear> {};

TEST_P(TornEntry, IsAbsentAndRewritten) {
    fs::path folder = fresh_folder(GetParam().name);
    Cache cache(folder);
    std::string key = cache_key(deck, point, version);
    cache.store(key, lines);
    std::string whole = read(cache.entry(key));
    write(cache.entry(key), GetParam().apply(whole, key));
    EXPECT_FALSE(cache.load(key)) << read(cache.entry(key));

    cache.store(key, lines);
    auto loaded = cache.load(key);
    ASSERT_TRUE(loaded);
    EXPECT_EQ(*loaded, lines);
}

INSTANTIATE_TEST_SUITE_P(Cache, TornEntry, testing::ValuesIn(tears),
                         [](const testing::TestParamInfo<Tear>& info) { return std::string(info.param.name); });

TEST(Cache, EntryUnderAnotherKeyIsAbsent) {
    fs::path folder = fresh_folder("moved");
    Cache cache(folder);
    std::string key = cache_key(deck, point, version);
    std::string other = cache_key(deck, point, "ngspice-44");
    cache.store(key, lines);
    fs::create_directories(cache.entry(other).parent_path());
    fs::copy_file(cache.entry(key), cache.entry(other));
    EXPECT_FALSE(cache.load(other));
    EXPECT_TRUE(cache.load(key));
}

}
