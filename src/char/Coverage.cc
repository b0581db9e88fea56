// Coverage of a reference library: each cell planned as the
// characterization plans it, refusals grouped by the reason the code gives.
#include "char/Coverage.hh"

#include <chrono>
#include <cstdio>
#include <memory>
#include <regex>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/Formats.hh"
#include "liberty/LibertyAst.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "util/Clock.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

// Every format whose groups or attributes appear under `g`.
void collectFormats(const LibGroup &g, std::set<std::string> *ids) {
  auto note = [&](const std::string &name) {
    if (const LibertyFormat *f = formatOf(name)) ids->insert(f->id);
  };
  note(g.type);
  for (const LibAttr &a : g.attrs) note(a.name);
  for (const LibComplexAttr &a : g.complex_attrs) note(a.name);
  for (const auto &child : g.groups) collectFormats(*child, ids);
}

// The corner of a kit file name, sky130_fd_sc_hd__<corner>.lib.
std::string cornerOfFile(const std::string &path) {
  std::smatch m;
  static const std::regex kit(R"(__([a-z]+_n?[0-9]+C_[0-9]v[0-9]+)\.lib$)");
  if (std::regex_search(path, m, kit)) return m[1];
  throw Error("coverage: cannot tell the corner of reference " + path +
              " from its name; give it with --corner (e.g. tt_025C_1v80)");
}

CellCoverage planOne(Bench &bench, const Cell &cell, const CharacterizeOptions &copt,
                     std::set<std::string> *types) {
  CellCoverage c;
  c.cell = cell.name;
  try {
    c.decks = planCellDecks(bench, cell, copt);
    for (const DerivedArc &a : deriveArcs(cell)) types->insert(a.timing_type);
  } catch (const Unsupported &u) {
    c.reason = u.reason();
    c.message = u.what();
  } catch (const Error &e) {
    c.reason = "error";
    c.message = e.what();
  }
  return c;
}

void readWritten(const std::vector<std::string> &paths, CoverageReport *r) {
  r->has_written = !paths.empty();
  std::set<std::string> names;
  for (const std::string &p : paths) {
    std::unique_ptr<LibGroup> top = parseLibertyFile(p);
    collectFormats(*top, &r->written_formats);
    for (const LibGroup *c : top->children("cell")) names.insert(c->name());
  }
  for (const CellCoverage &c : r->cells)
    if (names.count(c.cell)) r->characterized.insert(c.cell);
}

}  // namespace

CoverageReport coverage(const CoverageOptions &opt) {
  SteadyTime t0 = std::chrono::steady_clock::now();
  CoverageReport r;
  r.reference = opt.reference;
  collectFormats(*parseLibertyFile(opt.reference), &r.reference_formats);
  Library ref = readLiberty(opt.reference);
  for (const Cell &c : ref.cells)
    for (const Pin &p : c.pins)
      for (const TimingArc &t : p.timing) ++r.reference_types[t.timing_type];
  Corner corner = Corner::resolve(opt.corner.empty() ? cornerOfFile(opt.reference) : opt.corner,
                                  pdkRoot());
  Bench bench(ToolPaths::locate(), corner, Accuracy{}, KitPaths{pdkRoot()}.spice(),
              opt.work_dir, ref);
  CharacterizeOptions copt;
  for (size_t i = 0; i < ref.cells.size(); ++i) {
    r.cells.push_back(planOne(bench, ref.cells[i], copt, &r.derived_types));
    if ((i + 1) % 50 == 0 || i + 1 == ref.cells.size())
      std::fprintf(stderr, "coverage: %zu/%zu cells planned, %.1f s\n", i + 1, ref.cells.size(),
                   secondsSince(t0));
  }
  readWritten(opt.written, &r);
  return r;
}

namespace {

struct Reason {
  std::vector<std::string> cells;
  std::string example;
};

std::map<std::string, Reason> reasons(const CoverageReport &r) {
  std::map<std::string, Reason> out;
  for (const CellCoverage &c : r.cells) {
    if (c.supported()) continue;
    Reason &x = out[c.reason];
    if (x.cells.empty()) x.example = c.message;
    x.cells.push_back(c.cell);
  }
  return out;
}

size_t supportedCells(const CoverageReport &r) {
  size_t n = 0;
  for (const CellCoverage &c : r.cells) n += c.supported();
  return n;
}

size_t supportedTypes(const CoverageReport &r) {
  size_t n = 0;
  for (const auto &t : r.reference_types) n += r.derived_types.count(t.first);
  return n;
}

Json missingItem(const std::string &id, double figure, const std::string &what) {
  return Json::object().set("id", id).set("figure", figure).set("what", what);
}

std::string firstCells(const std::vector<std::string> &cells, size_t n) {
  std::string s;
  for (size_t i = 0; i < cells.size() && i < n; ++i) s += (i ? ", " : "") + cells[i];
  return s + (cells.size() > n ? ", ..." : "");
}

Json missingItems(const CoverageReport &r) {
  Json out = Json::array();
  for (const auto &[id, x] : reasons(r))
    out.push(missingItem("todo.cells." + id, static_cast<double>(x.cells.size()),
                         std::to_string(x.cells.size()) + " cells refused (" + id + "): " +
                             firstCells(x.cells, 4)));
  for (const auto &[type, arcs] : r.reference_types)
    if (!r.derived_types.count(type))
      out.push(missingItem("todo.timing." + type, arcs,
                           "timing type " + type + " (" + std::to_string(arcs) +
                               " arcs in the reference) derived for no cell"));
  for (const LibertyFormat &f : libertyFormats())
    if (f.written_by.empty())
      out.push(missingItem("todo.format." + f.id, r.reference_formats.count(f.id),
                           f.name + ": written by no command; the reference " +
                               (r.reference_formats.count(f.id) ? "holds it" : "does not")));
  if (r.has_written) {
    size_t n = 0;
    for (const CellCoverage &c : r.cells) n += c.supported() && !r.characterized.count(c.cell);
    if (n > 0)
      out.push(missingItem("todo.uncompared_cells", static_cast<double>(n),
                           std::to_string(n) + " cells the engine takes that this run did "
                           "not characterize and compare with the reference"));
  }
  return out;
}

}  // namespace

Json coverageJson(const CoverageReport &r) {
  Json types = Json::array(), formats = Json::array(), why = Json::array(), cells = Json::array();
  for (const auto &[type, arcs] : r.reference_types)
    types.push(Json::object().set("name", type).set("supported", r.derived_types.count(type) > 0)
                   .set("arcs", arcs));
  for (const LibertyFormat &f : libertyFormats()) {
    Json row = Json::object().set("id", f.id).set("name", f.name)
                   .set("written", !f.written_by.empty()).set("by", f.written_by)
                   .set("in_reference", r.reference_formats.count(f.id) > 0);
    if (r.has_written) row.set("in_written", r.written_formats.count(f.id) > 0);
    formats.push(row);
  }
  for (const auto &[id, x] : reasons(r)) {
    Json list = Json::array();
    for (const std::string &c : x.cells) list.push(c);
    why.push(Json::object().set("id", id).set("count", static_cast<double>(x.cells.size()))
                 .set("cells", list).set("example", x.example));
  }
  for (const CellCoverage &c : r.cells)
    cells.push(Json::object().set("cell", c.cell).set("supported", c.supported())
                   .set("reason", c.reason).set("decks", static_cast<double>(c.decks)));
  Json owns = Json::array();
  for (const char *p : {"todo.cells.", "todo.timing.", "todo.format."}) owns.push(p);
  if (r.has_written) owns.push("todo.uncompared_cells");
  Json j = Json::object().set("reference", r.reference)
               .set("cells_total", static_cast<double>(r.cells.size()))
               .set("cells_supported", static_cast<double>(supportedCells(r)));
  if (r.has_written) j.set("cells_characterized", static_cast<double>(r.characterized.size()));
  return j.set("timing_types_total", static_cast<double>(r.reference_types.size()))
      .set("timing_types_supported", static_cast<double>(supportedTypes(r)))
      .set("timing_types", types).set("formats", formats).set("reasons", why)
      .set("owns", owns).set("missing", missingItems(r)).set("cells", cells);
}

std::vector<std::string> unfoundFormats(const CoverageReport &r) {
  std::vector<std::string> out;
  if (!r.has_written) return out;
  for (const LibertyFormat &f : libertyFormats())
    if (!f.written_by.empty() && !r.written_formats.count(f.id))
      out.push_back(f.name + " (" + f.id + "): '" + f.written_by +
                    "' claims to write it, but none of the written libraries holds it");
  return out;
}

std::string coverageText(const CoverageReport &r) {
  std::string s = "cells supported " + std::to_string(supportedCells(r)) + " / " +
                  std::to_string(r.cells.size()) + "\n";
  if (r.has_written)
    s += "cells characterized in the written libraries " +
         std::to_string(r.characterized.size()) + "\n";
  s += "timing types supported " + std::to_string(supportedTypes(r)) + " / " +
       std::to_string(r.reference_types.size()) + ":";
  for (const auto &t : r.reference_types)
    s += " " + t.first + (r.derived_types.count(t.first) ? "" : "(no)");
  s += "\nformats written:";
  for (const LibertyFormat &f : libertyFormats())
    if (!f.written_by.empty()) s += " " + f.name + " [" + f.written_by + "];";
  s += "\nformats not written:";
  for (const LibertyFormat &f : libertyFormats())
    if (f.written_by.empty())
      s += " " + f.name + (r.reference_formats.count(f.id) ? " (in the reference);" : ";");
  s += "\nreasons a cell is refused:\n";
  for (const auto &[id, x] : reasons(r))
    s += "  " + id + ": " + std::to_string(x.cells.size()) + " cells (" +
         firstCells(x.cells, 4) + ")\n";
  return s;
}

}  // namespace aproscal
