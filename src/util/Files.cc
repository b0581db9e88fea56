#include "util/Files.hh"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "util/Error.hh"

namespace aproscal {

namespace fs = std::filesystem;

std::string readFile(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read '" + path + "'; check that it exists");
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

void makeDirs(const std::string &path) {
  if (path.empty()) return;
  std::error_code ec;
  fs::create_directories(path, ec);
  if (ec)
    throw Error("cannot create directory '" + path + "': " + ec.message() +
                "; check permissions and free space");
}

void writeFileAtomic(const std::string &path, const std::string &text) {
  fs::path p(path);
  if (p.has_parent_path()) makeDirs(p.parent_path().string());
  std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(tmp, std::ios::binary);
    if (!out) throw Error("cannot write '" + tmp + "'; check permissions");
    out << text;
    if (!out) throw Error("write to '" + tmp + "' failed; check free space");
  }
  std::error_code ec;
  fs::rename(tmp, path, ec);
  if (ec) throw Error("cannot rename '" + tmp + "' to '" + path + "': " + ec.message());
}

bool fileExists(const std::string &path) { return fs::exists(path); }

std::string absolutePath(const std::string &path) {
  return fs::absolute(path).lexically_normal().string();
}

std::string envOr(const char *name, const std::string &fallback) {
  const char *v = std::getenv(name);
  return v && *v ? std::string(v) : fallback;
}

}  // namespace aproscal
