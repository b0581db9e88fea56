// Small file helpers: whole-file reads, atomic writes, directories.
#pragma once

#include <string>

namespace aproscal {

// Whole file as text. Throws aproscal::Error naming the path if unreadable.
std::string readFile(const std::string &path);

// Writes `text` to a temporary file beside `path`, then renames it over
// `path`, so a reader never sees half a file. Creates parent directories.
void writeFileAtomic(const std::string &path, const std::string &text);

// Creates a directory and its parents; throws if that fails.
void makeDirs(const std::string &path);

bool fileExists(const std::string &path);

// Absolute form of a path (relative to the current directory).
std::string absolutePath(const std::string &path);

// Value of an environment variable, or `fallback`.
std::string envOr(const char *name, const std::string &fallback);

}  // namespace aproscal
