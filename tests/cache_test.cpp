#include "spice/cache.h"

#include "support.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <utility>
#include <vector>

namespace fs = std::filesystem;
using namespace ebbage::spice;
using ebbage::testing::expect_error;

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
    fs::path folder = fs::absolute(test_root / name).lexically_normal();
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
    fs::create_directories(file.parent_path());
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

TEST(CacheKey, ChangesWithTheSpiceinitText) {
    SessionKey session{deck.head, deck.setup, std::nullopt, version};
    std::set<std::string> keys{cache_key(session, point)};
    for (const char* text : {"", "set ngbehavior=hsa\n", "set ngbehavior=hs\n"}) {
        session.spiceinit = text;
        keys.insert(cache_key(session, point));
    }
    EXPECT_EQ(keys.size(), 4u);
}

// included files

// A model library in the kit's layout: sections that include parameter and model files, which
// include further files by paths relative to their own folders.
void write_library(const fs::path& root) {
    write(root / "models.lib.spice", ".lib tt\n"
                                     ".include \"continuous/models_fet.spice\"\n"
                                     ".endl tt\n"
                                     "\n"
                                     ".lib ss\n"
                                     ".include continuous/models_fet.spice\n"
                                     ".endl ss\n");
    write(root / "continuous" / "models_fet.spice", "* fets\n"
                                                    "  .lib ../corners/all.spice fet_tt\n");
    write(root / "corners" / "all.spice", ".lib fet_tt\n.param vth0_shift = 0\n.endl fet_tt\n");
}

Deck deck_including(const fs::path& library, const fs::path& netlist) {
    return {"* ebbage test cell at tt\n"
            ".lib \"" + library.string() + "\" tt\n"
            ".include \"" + netlist.string() + "\"\n"
            "xcell in out rc\n",
            ""};
}

const std::string cell_text = ".subckt rc in out\nr1 in out 1k\nc1 out 0 2.07f\n.ends\n";

TEST(CacheKey, SamePathWithChangedTextMisses) {
    fs::path folder = fresh_folder("changed");
    write_library(folder / "pdk");
    write(folder / "cell.spice", cell_text);
    const Deck including = deck_including(folder / "pdk" / "models.lib.spice", folder / "cell.spice");
    const std::string before = cache_key(including, point, version);

    write(folder / "cell.spice", ".subckt rc in out\nr1 in out 1k\nc1 out 0 207f\n.ends\n");
    EXPECT_NE(cache_key(including, point, version), before);
}

TEST(CacheKey, SameTextUnderAnotherPathHits) {
    fs::path first = fresh_folder("first_path");
    fs::path second = fresh_folder("second_path");
    for (const fs::path& folder : {first, second}) {
        write_library(folder / "pdk");
        write(folder / "extracted" / "cell.spice", cell_text);
    }
    const Deck one = deck_including(first / "pdk" / "models.lib.spice", first / "extracted" / "cell.spice");
    const Deck other = deck_including(second / "pdk" / "models.lib.spice", second / "extracted" / "cell.spice");
    EXPECT_EQ(cache_key(one, point, version), cache_key(other, point, version));

    IncludeHasher includes;
    const std::string keyed = includes.keyed_head(one.head);
    EXPECT_EQ(keyed.find(first.string()), std::string::npos) << keyed;
    EXPECT_EQ(keyed.find("cell.spice"), std::string::npos) << keyed;
}

TEST(CacheKey, ChangeTwoLevelsDownTheLibraryMisses) {
    fs::path folder = fresh_folder("deep");
    write_library(folder / "pdk");
    write(folder / "cell.spice", cell_text);
    const Deck including = deck_including(folder / "pdk" / "models.lib.spice", folder / "cell.spice");
    const std::string before = cache_key(including, point, version);

    write(folder / "pdk" / "corners" / "all.spice", ".lib fet_tt\n.param vth0_shift = 0.025\n.endl fet_tt\n");
    EXPECT_NE(cache_key(including, point, version), before);
}

TEST(CacheKey, MissingIncludeFailsNamingIt) {
    fs::path folder = fresh_folder("missing_include");
    write_library(folder / "pdk");
    const fs::path absent = folder / "extracted" / "sky130_fd_sc_hd__dfrtp_1.spice";
    expect_error([&] { cache_key(deck_including(folder / "pdk" / "models.lib.spice", absent), point, version); },
                 {absent.string(), "line 3 of the deck head"});
}

TEST(CacheKey, MissingFileInTheLibraryFailsNamingIt) {
    fs::path folder = fresh_folder("missing_model");
    write_library(folder / "pdk");
    write(folder / "cell.spice", cell_text);
    fs::remove(folder / "pdk" / "corners" / "all.spice");
    const Deck including = deck_including(folder / "pdk" / "models.lib.spice", folder / "cell.spice");
    expect_error([&] { cache_key(including, point, version); },
                 {"all.spice", "line 2 of " + (folder / "pdk" / "continuous" / "models_fet.spice").string(),
                  "line 2 of the deck head"});
}

TEST(CacheKey, MissingLibraryFailsNamingIt) {
    fs::path folder = fresh_folder("missing_library");
    write(folder / "cell.spice", cell_text);
    const fs::path absent = folder / "pdk" / "models.lib.spice";
    expect_error([&] { cache_key(deck_including(absent, folder / "cell.spice"), point, version); },
                 {absent.string(), "line 2 of the deck head"});
}

TEST(CacheKey, RefusesARelativePathInTheHead) {
    expect_error([] { cache_key({"* rc testbench\n.include cell.spice\n", ""}, point, version); },
                 {"cell.spice", "line 2 of the deck head", "relative"});
}

TEST(CacheIncludes, ReadsTheFormsTheDecksWrite) {
    fs::path folder = fresh_folder("forms");
    write(folder / "cell.spice", cell_text);
    write_library(folder / "pdk");
    const std::string cell = (folder / "cell.spice").string();
    const std::string library = (folder / "pdk" / "models.lib.spice").string();

    IncludeHasher includes;
    const std::string cell_hash = includes.tree_hash(cell);
    const std::string library_hash = includes.library_hash(library);
    EXPECT_EQ(cell_hash.size(), 32u);
    EXPECT_NE(cell_hash, library_hash);
    const std::vector<std::pair<std::string, std::string>> includes_of_cell{{".include \"" + cell + "\"", ".include"},
                                                                            {".include " + cell, ".include"},
                                                                            {".include '" + cell + "'", ".include"},
                                                                            {"  .INCLUDE\t\"" + cell + "\" \r", ".INCLUDE"},
                                                                            {".inc " + cell, ".inc"}};
    for (const auto& [line, directive] : includes_of_cell)
        EXPECT_EQ(includes.keyed_head("* head\n" + line + "\nr1 a b 1k"),
                  "* head\n" + directive + " " + cell_hash + "\nr1 a b 1k")
            << line;
    const std::vector<std::string> libraries{".lib \"" + library + "\" tt", ".lib " + library + " tt",
                                             ".lib '" + library + "'  tt"};
    for (const std::string& line : libraries)
        EXPECT_EQ(includes.keyed_head(line + "\n"), ".lib " + library_hash + " tt\n") << line;
    EXPECT_NE(includes.keyed_head(".lib " + library + " ss\n"), includes.keyed_head(".lib " + library + " tt\n"));

    // lines that name no file pass as they are
    const std::string plain = "* .include nothing\n.lib tt\n.endl tt\n.libs x\n.temp 25\n.option scale=1e-6\n";
    EXPECT_EQ(includes.keyed_head(plain), plain);
}

TEST(CacheIncludes, RefusesGarbledIncludeLines) {
    fs::path folder = fresh_folder("garbled");
    const std::string cell = (folder / "cell.spice").string();
    write(cell, cell_text);
    const std::vector<std::string> garbled{".include \"" + cell, ".include " + cell + " " + cell, ".include",
                                           ".include \"\"", ".lib \"" + cell + "\"", ".lib " + cell + " tt extra",
                                           ".lib"};
    for (const std::string& line : garbled)
        expect_error([&] { IncludeHasher().keyed_head("* head\n" + line + "\n"); }, {"line 2 of the deck head"});
}

TEST(CacheIncludes, FileThatIncludesItselfIsHashedOnce) {
    fs::path folder = fresh_folder("cycle");
    write(folder / "a.spice", ".include b.spice\n");
    write(folder / "b.spice", ".include ../cycle/a.spice\n.include a.spice\n");
    std::map<fs::path, int> reads;
    IncludeHasher includes([&](const fs::path& file) {
        ++reads[fs::absolute(file).lexically_normal()];
        return read_whole_file(file);
    });
    EXPECT_EQ(includes.tree_hash(folder / "a.spice").size(), 32u);
    EXPECT_EQ(reads, (std::map<fs::path, int>{{folder / "a.spice", 1}, {folder / "b.spice", 1}}));
}

TEST(CacheIncludes, HashesALibraryOncePerPathAndTheNetlistEveryTime) {
    fs::path folder = fresh_folder("once");
    write_library(folder / "pdk");
    write(folder / "cell.spice", cell_text);
    std::map<fs::path, int> reads;
    IncludeHasher includes([&](const fs::path& file) {
        ++reads[fs::absolute(file).lexically_normal()];
        return read_whole_file(file);
    });
    const Deck including = deck_including(folder / "pdk" / "models.lib.spice", folder / "cell.spice");
    const std::string first = includes.keyed_head(including.head);
    EXPECT_EQ(includes.keyed_head(including.head), first);

    // the library's text changes, but this hasher has taken its hash already
    write(folder / "pdk" / "corners" / "all.spice", ".lib fet_tt\n.param vth0_shift = 0.025\n.endl fet_tt\n");
    EXPECT_EQ(includes.keyed_head(including.head), first);
    EXPECT_EQ(reads, (std::map<fs::path, int>{{folder / "cell.spice", 3},
                                              {folder / "pdk" / "models.lib.spice", 1},
                                              {folder / "pdk" / "continuous" / "models_fet.spice", 1},
                                              {folder / "pdk" / "corners" / "all.spice", 1}}));
    EXPECT_NE(IncludeHasher().keyed_head(including.head), first);
}

TEST(CacheIncludes, HashesTheKitModelLibrary) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root && *pdk_root) << "PDK_ROOT is not set; this test needs the kit";
    const fs::path library = fs::path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice";
    std::map<fs::path, int> reads;
    std::size_t bytes = 0;
    IncludeHasher includes([&](const fs::path& file) {
        ++reads[fs::absolute(file).lexically_normal()];
        std::string text = read_whole_file(file);
        bytes += text.size();
        return text;
    });

    const auto start = std::chrono::steady_clock::now();
    const std::string hash = includes.library_hash(library);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_EQ(hash.size(), 32u);
    EXPECT_GT(reads.size(), 100u);
    for (const auto& [file, count] : reads)
        EXPECT_EQ(count, 1) << file;
    RecordProperty("library_files", static_cast<int>(reads.size()));
    RecordProperty("library_bytes", std::to_string(bytes));
    RecordProperty("hash_seconds", std::to_string(seconds));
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
        SCOPED_TRACE("key '" + key + "'");
        const std::vector<std::string> named{"'" + key + "'", "32 hex digits"};
        expect_error<std::invalid_argument>([&] { cache.entry(key); }, named);
        expect_error<std::invalid_argument>([&] { cache.load(key); }, named);
        expect_error<std::invalid_argument>([&] { cache.store(key, lines); }, named);
    }
}

TEST(Cache, RefusesLinesHoldingNewlines) {
    Cache cache(fresh_folder("newline"));
    expect_error<std::invalid_argument>([&] { cache.store(std::string(32, 'b'), {"two\nlines"}); }, {"holds a newline", "two\nlines"});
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
