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

// Writes each file beside its place (.tmp), then clears the cell's earlier outputs and renames
// the new ones into place, so that a cell's outputs are all of one run. On a fault the .tmp
// files are removed and the error names the path.
void commit_outputs(const std::filesystem::path& out, const std::string& cell, const std::vector<OutputFile>& files);

// Removes every earlier output of the cell: a failed cell leaves nothing behind.
void remove_outputs(const std::filesystem::path& out, const std::string& cell);

}  // namespace kocgen
