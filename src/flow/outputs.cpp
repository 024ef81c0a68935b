// kocgen: a cell's output files
#include "flow/outputs.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <fstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace kocgen {
namespace {

// Runs into one output folder take turns at writing, so that each cell's outputs stay all of
// one run. The lock file (OUT/.kocgen.lock) is never removed: a run waiting on a removed file
// would lock a file that no longer guards the folder. A file, not the folder, takes the lock
// because NFS locks only files open for writing.
class FolderLock {
public:
    explicit FolderLock(const fs::path& out) {
        const fs::path path = out / ".kocgen.lock";
        file = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (file < 0) throw std::runtime_error(path.string() + ": cannot open the lock file (" + std::strerror(errno) + ")");
        while (::flock(file, LOCK_EX) != 0) {
            if (errno == EINTR) continue;
            const int error = errno;
            ::close(file);
            throw std::runtime_error(path.string() + ": cannot lock the output folder (" + std::strerror(error) + ")");
        }
    }
    ~FolderLock() { ::close(file); }
    FolderLock(const FolderLock&) = delete;
    FolderLock& operator=(const FolderLock&) = delete;

private:
    int file = -1;
};

void clear(const fs::path& out, const std::string& cell) {
    for (auto& p : cell_outputs(out, cell)) fs::remove_all(p);
}

}  // namespace

std::vector<fs::path> cell_outputs(const fs::path& out, const std::string& cell) {
    return {out / "gds" / (cell + ".gds"), out / "lef" / (cell + ".lef"), out / "annotated" / (cell + ".cdl"),
            out / "kocgen" / cell};
}

void check_output_folder(const fs::path& out, bool layout) {
    std::vector<fs::path> folders{out, out / "annotated", out / "kocgen", out / "gds", out / "lef"};
    for (auto& folder : folders) {
        std::error_code error;
        const bool exists = fs::exists(folder, error);
        if (exists && !fs::is_directory(folder, error))
            throw std::runtime_error(folder.string() + ": is a file, not a folder for the outputs");

        // A run with no layout makes no gds or lef folder, but clears the cell's files there
        const bool made = layout || (folder != out / "gds" && folder != out / "lef");
        if (!exists && !made) continue;
        fs::create_directories(folder, error);
        if (error) throw std::runtime_error(folder.string() + ": cannot make the output folder (" + error.message() + ")");

        // Create and remove a trial file
        const fs::path trial = folder / (".kocgen-trial-" + std::to_string(::getpid()));
        const int written = ::open(trial.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
        if (written < 0)
            throw std::runtime_error(folder.string() + ": the output folder is not writable (" + std::strerror(errno) + ")");
        ::close(written);
        fs::remove(trial, error);
    }
}

void remove_outputs(const fs::path& out, const std::string& cell) {
    if (cell.empty() || !fs::is_directory(out)) return;
    FolderLock lock(out);
    clear(out, cell);
}

void commit_outputs(const fs::path& out, const std::string& cell, const std::vector<OutputFile>& files) {
    for (auto& f : files) {
        fs::path rel = f.path.lexically_relative(out);
        if (rel.empty() || *rel.begin() == "..") throw std::runtime_error(f.path.string() + ": not under " + out.string());
    }
    fs::create_directories(out);
    FolderLock lock(out);

    // The staging folder sits apart from the cell's outputs, which are cleared before the move
    const fs::path staging = out / ".partial" / cell;
    bool cleared = false;
    auto tidy = [&] {
        std::error_code ignored;
        fs::remove_all(staging, ignored);
        fs::remove(out / ".partial", ignored);  // only when no other cell is staged there
    };
    auto undo = [&] {
        tidy();
        std::error_code ignored;
        if (cleared)
            for (auto& p : cell_outputs(out, cell)) fs::remove_all(p, ignored);
    };
    try {
        // Write every file aside
        fs::remove_all(staging);
        std::vector<fs::path> staged;
        for (auto& f : files) {
            fs::path tmp = staging / f.path.lexically_relative(out);
            fs::create_directories(tmp.parent_path());
            staged.push_back(tmp);
            std::ofstream o(tmp, std::ios::binary | std::ios::trunc);
            o.write(f.bytes.data(), static_cast<std::streamsize>(f.bytes.size()));
            o.close();
            if (!o) throw std::runtime_error(f.path.string() + ": cannot write");
        }

        // Clear the earlier run, then move the new files in
        cleared = true;
        clear(out, cell);
        for (size_t k = 0; k < files.size(); ++k) {
            fs::create_directories(files[k].path.parent_path());
            fs::rename(staged[k], files[k].path);
        }
    } catch (const fs::filesystem_error& e) {
        undo();
        throw std::runtime_error(out.string() + ": cannot write the outputs of " + cell + " (" + e.code().message() + ": " +
                                 e.path1().string() + ")");
    } catch (...) {
        undo();
        throw;
    }
    tidy();
}

}  // namespace kocgen
