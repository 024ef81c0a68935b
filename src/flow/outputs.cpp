// kocgen: a cell's output files
#include "flow/outputs.hpp"

#include <fstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace kocgen {

std::vector<fs::path> cell_outputs(const fs::path& out, const std::string& cell) {
    return {out / "gds" / (cell + ".gds"), out / "lef" / (cell + ".lef"), out / "annotated" / (cell + ".cdl"),
            out / "kocgen" / cell};
}

void remove_outputs(const fs::path& out, const std::string& cell) {
    if (cell.empty()) return;
    for (auto& p : cell_outputs(out, cell)) fs::remove_all(p);
}

void commit_outputs(const fs::path& out, const std::string& cell, const std::vector<OutputFile>& files) {
    // The staging folder sits apart from the cell's outputs, which are cleared before the move.
    const fs::path staging = out / ".partial" / cell;
    fs::remove_all(staging);
    std::vector<fs::path> staged;

    // Write every file aside
    try {
        for (auto& f : files) {
            fs::path rel = f.path.lexically_relative(out);
            if (rel.empty() || *rel.begin() == "..") throw std::runtime_error(f.path.string() + ": not under " + out.string());
            fs::path tmp = staging / rel;
            fs::create_directories(tmp.parent_path());
            staged.push_back(tmp);
            std::ofstream o(tmp, std::ios::binary | std::ios::trunc);
            o.write(f.bytes.data(), static_cast<std::streamsize>(f.bytes.size()));
            o.close();
            if (!o) throw std::runtime_error(f.path.string() + ": cannot write");
        }
    } catch (...) {
        std::error_code ignored;
        fs::remove_all(staging, ignored);
        throw;
    }

    // Clear the earlier run, then move the new files in
    remove_outputs(out, cell);
    for (size_t k = 0; k < files.size(); ++k) {
        fs::create_directories(files[k].path.parent_path());
        fs::rename(staged[k], files[k].path);
    }
    fs::remove_all(staging);
    std::error_code ignored;
    fs::remove(out / ".partial", ignored);  // only when no other cell is staged there
}

}  // namespace kocgen
