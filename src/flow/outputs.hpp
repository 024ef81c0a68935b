// kocgen: a cell's output files
#pragma once
#include <filesystem>
#include <string>
#include <vector>

namespace kocgen {

struct OutputFile {
    std::filesystem::path path;
    std::string bytes;
};

// Every file and folder that kocgen writes for one cell under the output folder.
std::vector<std::filesystem::path> cell_outputs(const std::filesystem::path& out, const std::string& cell);

// Writes each file aside (OUT/.partial/CELL), then clears the cell's earlier outputs and moves
// the new ones into place, so that a cell's outputs are all of one run. Runs into one folder
// take turns here, on the lock file OUT/.kocgen.lock. On a fault the staged files are removed and the error names the path: the
// earlier outputs are kept where the fault came before they were cleared, and none are left
// where it came after.
void commit_outputs(const std::filesystem::path& out, const std::string& cell, const std::vector<OutputFile>& files);

// Removes every earlier output of the cell: a failed cell leaves nothing behind.
void remove_outputs(const std::filesystem::path& out, const std::string& cell);

// Refuses, naming the folder, an output folder that is a file or cannot be written to, before
// any cell is placed. The layout's folders (gds, lef) are made only where `layout` is set.
void check_output_folder(const std::filesystem::path& out, bool layout);

}  // namespace kocgen
