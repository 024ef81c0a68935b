// A cell's outputs: written together, and cleared when the cell fails
#include <gtest/gtest.h>

#include <atomic>
#include <fstream>
#include <sstream>
#include <thread>
#include <vector>

#include "flow/outputs.hpp"

using namespace kocgen;
namespace fs = std::filesystem;

namespace {

fs::path fresh_folder(const std::string& name) {
    fs::path p = fs::temp_directory_path() / ("kocgen_outputs_" + name);
    fs::remove_all(p);
    fs::create_directories(p);
    return p;
}

std::string read(const fs::path& p) {
    std::ifstream in(p);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

}  // namespace

TEST(Outputs, CommitReplacesTheWholeEarlierRun) {
    fs::path out = fresh_folder("commit");
    commit_outputs(out, "C", {{out / "gds" / "C.gds", "one"}, {out / "kocgen" / "C" / "route.txt", "route"}});
    EXPECT_EQ(read(out / "gds" / "C.gds"), "one");

    // A later run that writes no route.txt leaves none of the earlier one's
    commit_outputs(out, "C", {{out / "kocgen" / "C" / "place.txt", "place"}});
    EXPECT_FALSE(fs::exists(out / "gds" / "C.gds"));
    EXPECT_FALSE(fs::exists(out / "kocgen" / "C" / "route.txt"));
    EXPECT_EQ(read(out / "kocgen" / "C" / "place.txt"), "place");
    EXPECT_FALSE(fs::exists(out / ".partial"));
}

TEST(Outputs, RemoveTouchesOnlyThatCell) {
    fs::path out = fresh_folder("remove");
    commit_outputs(out, "C", {{out / "lef" / "C.lef", "c"}});
    commit_outputs(out, "D", {{out / "lef" / "D.lef", "d"}});
    remove_outputs(out, "C");
    EXPECT_FALSE(fs::exists(out / "lef" / "C.lef"));
    EXPECT_EQ(read(out / "lef" / "D.lef"), "d");
    remove_outputs(out, "");  // a cell file whose name could not be read
    EXPECT_EQ(read(out / "lef" / "D.lef"), "d");
}

// A file that cannot be staged leaves the earlier run as it was, and no staged file.
TEST(Outputs, FailedWriteKeepsTheEarlierRun) {
    fs::path out = fresh_folder("failed");
    commit_outputs(out, "C", {{out / "lef" / "C.lef", "old"}});
    EXPECT_THROW(commit_outputs(out, "C", {{out / "lef" / "C.lef", "new"}, {"/elsewhere/C.gds", "x"}}), std::exception);
    EXPECT_EQ(read(out / "lef" / "C.lef"), "old");
    EXPECT_FALSE(fs::exists(out / ".partial" / "C"));
}

// Runs into one folder take turns: every commit succeeds, and the cell's outputs are all of one
// run at the end, with nothing left staged.
TEST(Outputs, ConcurrentCommitsTakeTurns) {
    fs::path out = fresh_folder("concurrent");
    constexpr int kRuns = 8, kCommits = 25;
    std::vector<std::thread> runs;
    std::atomic<int> faults{0};
    for (int run = 0; run < kRuns; ++run)
        runs.emplace_back([&, run] {
            const std::string mark = "run " + std::to_string(run);
            for (int k = 0; k < kCommits; ++k) {
                try {
                    commit_outputs(out, "C", {{out / "annotated" / "C.cdl", mark}, {out / "kocgen" / "C" / "place.txt", mark}});
                } catch (const std::exception& e) {
                    ADD_FAILURE() << mark << ": " << e.what();
                    ++faults;
                }
            }
        });
    for (auto& run : runs) run.join();
    EXPECT_EQ(faults, 0);
    EXPECT_EQ(read(out / "annotated" / "C.cdl"), read(out / "kocgen" / "C" / "place.txt"));
    EXPECT_FALSE(fs::exists(out / ".partial"));
}

// An output folder that is a file, sits under a file, or cannot be written to is named.
TEST(Outputs, UnusableOutputFolderIsNamed) {
    fs::path out = fresh_folder("unusable");
    std::ofstream(out / "file") << "x";
    auto error_of = [](const fs::path& folder, bool layout) -> std::string {
        try {
            check_output_folder(folder, layout);
        } catch (const std::runtime_error& e) {
            return e.what();
        }
        return "";
    };
    EXPECT_EQ(error_of(out / "file", false), (out / "file").string() + ": is a file, not a folder for the outputs");
    EXPECT_NE(error_of(out / "file" / "sub", false).find((out / "file" / "sub").string() + ": cannot make the output folder"),
              std::string::npos);
    std::ofstream(out / "gds") << "x";
    EXPECT_EQ(error_of(out, false), (out / "gds").string() + ": is a file, not a folder for the outputs");
    fs::remove(out / "gds");
    EXPECT_EQ(error_of(out / "placed", false), "");
    EXPECT_FALSE(fs::exists(out / "placed" / "gds"));
    EXPECT_EQ(error_of(out / "fresh", true), "");
    EXPECT_TRUE(fs::is_directory(out / "fresh" / "lef"));
    for (auto& entry : fs::recursive_directory_iterator(out / "fresh")) EXPECT_TRUE(entry.is_directory()) << entry.path();
}
