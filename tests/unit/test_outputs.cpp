// A cell's outputs: written together, and cleared when the cell fails
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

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
