// The extraction check over a cell set (ports, devices and capacitance
// styles of the Magic netlists against the schematic) and the Markdown of
// the extracted-against-schematic characterization runs.
#include "methods/extract/ExtractReport.hh"

#include <algorithm>
#include <map>

#include "char/CellNetlist.hh"
#include "methods/extract/ExtractCheck.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

std::string libLocalName(const std::string &cell) {
  const std::string prefix = "sky130_fd_sc_hd__";
  return cell.compare(0, prefix.size(), prefix) == 0 ? cell.substr(prefix.size()) : cell;
}

std::string join(const std::vector<std::string> &v) {
  std::string s;
  for (const std::string &x : v) s += (s.empty() ? "" : " ") + x;
  return s;
}

struct Totals {
  double coupling = 0.0, sub_c = 0.0, sub_rc = 0.0, total_c = 0.0, total_rc = 0.0;
  // The same over the port (labelled) nets, which extresist processes.
  double r_coupling = 0.0, r_sub_c = 0.0, r_sub_rc = 0.0;
  int r_nets = 0, nets = 0;

  // (RC - C) substrate capacitance over coupling: all nets, port nets,
  // internal nets (0 where there is no coupling).
  double excess() const { return coupling > 0.0 ? (sub_rc - sub_c) / coupling : 0.0; }
  double portExcess() const {
    return r_coupling > 0.0 ? (r_sub_rc - r_sub_c) / r_coupling : 0.0;
  }
  double internalExcess() const {
    double l_coupling = coupling - r_coupling;
    return l_coupling > 0.0 ? ((sub_rc - r_sub_rc) - (sub_c - r_sub_c)) / l_coupling : 0.0;
  }
  void add(const StyleComparison &s, bool port) {
    coupling += s.c.coupling;
    sub_c += s.c.substrate;
    sub_rc += s.rc.substrate;
    total_c += s.c.total;
    total_rc += s.rc.total;
    ++nets;
    if (!port) return;
    ++r_nets;
    r_coupling += s.c.coupling;
    r_sub_c += s.c.substrate;
    r_sub_rc += s.rc.substrate;
  }
};

// The per-cell and per-net Markdown tables and the totals over all nets.
struct CheckTables {
  MarkdownTable cells{{"cell", "ports (names)", "same order", "devices (model, W, L, nets)"}};
  MarkdownTable nets{{"cell", "net", "total C fF", "total RC fF", "coupling fF",
                      "substrate C fF", "substrate RC fF", "(RC-C) substrate / coupling",
                      "RC resistor sum ohm"}};
  Totals totals;
};

// Per cell: one summary row and the per-net rows; adds to the totals.
void cellMarkdown(const std::string &cell, const PortCheck &p, const DeviceCheck &d,
                  const std::vector<StyleComparison> &nets,
                  const std::vector<std::string> &ports,
                  const std::map<std::string, double> &res, CheckTables *out) {
  out->cells.row({libLocalName(cell), p.same_set ? "yes" : "NO", p.same_order ? "yes" : "no",
                  std::to_string(d.extracted_count) + "/" + std::to_string(d.schematic_count) +
                      (d.match ? " match" : " DIFFER")});
  for (const StyleComparison &s : nets) {
    out->totals.add(s, std::find(ports.begin(), ports.end(), s.net) != ports.end());
    double r = res.count(s.net) ? res.at(s.net) : 0.0;
    out->nets.row({libLocalName(cell), s.net, formatFf(s.c.total), formatFf(s.rc.total),
                   formatFf(s.c.coupling), formatFf(s.c.substrate), formatFf(s.rc.substrate),
                   formatNumber(s.excess_over_coupling, "%.3f"), formatNumber(r, "%.0f")});
  }
}

// The three netlists, their paths and the substrate net.
struct Sources {
  std::string schematic_path, c_path, rc_path, substrate;
  std::string schematic, c, rc;  // file texts
};

// The checks of one cell; adds its rows to the tables and its JSON to `cells`.
ExtractCellVerdict checkCell(const std::string &cell, const Sources &src, CheckTables *tables,
                             Json *cells, std::string *summary) {
  const std::string &schematic_path = src.schematic_path, &substrate = src.substrate;
  ExtNetlist sch = parseExtNetlist(parseCellNetlist(src.schematic, cell, schematic_path));
  ExtNetlist c = parseExtNetlist(parseCellNetlist(src.c, cell, src.c_path));
  ExtNetlist rc = parseExtNetlist(parseCellNetlist(src.rc, cell, src.rc_path));
  ExtractCellVerdict v = judgeExtractedCell(sch, c, rc);
  const PortCheck &p = v.ports_c;
  const DeviceCheck &d = v.devices_c;
  if (!v.pass)
    *summary += "extract: " + cell + ": ports or devices differ from " + schematic_path +
                " (missing: " + join(p.missing) + "; extra: " + join(p.extra) + "; " +
                join(d.differences) + ")\n";
  cells->push(extractCellJson(sch, c, rc, substrate));
  cellMarkdown(cell, p, d, compareStyles(c, rc, substrate), c.cell.ports, netResistance(rc),
               tables);
  return v;
}

Json totalsJson(const Totals &t) {
  Json tot = Json::object();
  tot.set("coupling_fF", t.coupling * 1e15).set("substrate_c_fF", t.sub_c * 1e15);
  tot.set("substrate_rc_fF", t.sub_rc * 1e15).set("total_c_fF", t.total_c * 1e15);
  tot.set("total_rc_fF", t.total_rc * 1e15);
  tot.set("rc_excess_substrate_over_coupling", t.excess());
  tot.set("nets", t.nets).set("port_nets", t.r_nets);
  tot.set("rc_excess_over_coupling_port_nets", t.portExcess());
  tot.set("rc_excess_over_coupling_internal_nets", t.internalExcess());
  return tot;
}

std::string checkMarkdown(const CheckTables &tables, const Sources &src) {
  const Totals &t = tables.totals;
  return "# Magic extraction check\n\nSchematic `" + src.schematic_path + "`, lumped C `" +
         src.c_path + "`, extresist `" + src.rc_path + "`; substrate net " + src.substrate +
         ".\n\n" +
         tables.cells.str() + "\nOver all nets of all cells: coupling " + formatFf(t.coupling) +
         " fF; capacitance to substrate " + formatFf(t.sub_c) + " fF (C style) and " +
         formatFf(t.sub_rc) +
         " fF (RC style); (RC - C) substrate / coupling = " +
         formatNumber(t.excess(), "%.3f") +
         " (1 means the RC style counts each coupling capacitance a second time "
         "to substrate): " + formatNumber(t.portExcess(), "%.3f") + " over the " +
         std::to_string(t.r_nets) + " port nets (labelled; extresist processes these), " +
         formatNumber(t.internalExcess(), "%.3f") + " over the " +
         std::to_string(t.nets - t.r_nets) + " internal nets.\n\n" + tables.nets.str();
}

std::string checkSummary(const Totals &t, bool pass, size_t cells) {
  return std::string("extract: ") + (pass ? "ports and devices match" : "MISMATCH") + " for " +
         std::to_string(cells) + " cells; RC style adds " + formatNumber(t.excess(), "%.3f") +
         " x the coupling capacitance to substrate (" + formatNumber(t.portExcess(), "%.3f") +
         " x on the " + std::to_string(t.r_nets) + " port nets; total " +
         formatFf(t.total_c, "%.2f") + " fF C style, " +
         formatFf(t.total_rc, "%.2f") + " fF RC style)\n";
}

}  // namespace

ExtractCheckResult checkExtraction(const std::string &schematic_path,
                                   const std::string &c_path, const std::string &rc_path,
                                   const std::vector<std::string> &cells,
                                   const std::string &substrate) {
  Sources src{schematic_path, c_path, rc_path, substrate,
              readFile(schematic_path), readFile(c_path), readFile(rc_path)};
  ExtractCheckResult r;
  Json jcells = Json::array();
  CheckTables tables;
  std::vector<ExtractCellVerdict> verdicts;
  for (const std::string &cell : cells)
    verdicts.push_back(checkCell(cell, src, &tables, &jcells, &r.summary));
  r.pass = extractionPasses(verdicts);
  r.json = Json::object();
  r.json.set("schematic", schematic_path).set("c", c_path).set("rc", rc_path);
  r.json.set("substrate", substrate).set("pass", r.pass);
  r.json.set("all_nets", totalsJson(tables.totals));
  r.json.set("cells", jcells);
  r.markdown = checkMarkdown(tables, src);
  r.summary += checkSummary(tables.totals, r.pass, cells.size());
  return r;
}

namespace {

std::string tableKey(const Json &t) {
  return t["cell"].str() + "|" + t["arc"].str() + "|" + t["table"].str();
}

std::map<std::string, const Json *> byKey(const Json &list, bool scalars) {
  std::map<std::string, const Json *> m;
  for (size_t i = 0; i < list.size(); ++i) {
    const Json &t = list[i];
    m[scalars ? t["cell"].str() + "|" + t["what"].str() : tableKey(t)] = &t;
  }
  return m;
}

const Json &comparisonEntry(const std::map<std::string, const Json *> &m, const std::string &key,
                            const char *which) {
  auto it = m.find(key);
  if (it == m.end())
    throw Error(std::string("run comparison: '") + key + "' is missing from the " + which +
                " comparison; compare the same cell set and grid in all three");
  return *it->second;
}

bool isCapacitance(const std::string &what) {
  return what.find("capacitance") != std::string::npos;
}

}  // namespace

std::string runDeltaMarkdown(const Json &ext_vs_kit, const Json &sch_vs_kit,
                             const Json &ext_vs_sch) {
  auto pct1 = [](double fraction) { return formatNumber(100 * fraction, "%.1f"); };
  auto signed1 = [](double fraction) { return formatNumber(100 * fraction, "%+.1f"); };
  auto sch = byKey(sch_vs_kit["tables"], false);
  auto delta = byKey(ext_vs_sch["tables"], false);
  MarkdownTable tables({"cell", "arc", "table", "ext vs kit median %", "sch vs kit median %",
                        "change (pts)", "ext vs sch median %"});
  const Json &tl = ext_vs_kit["tables"];
  for (size_t i = 0; i < tl.size(); ++i) {
    const Json &t = tl[i];
    std::string key = tableKey(t);
    double e = t["median_rel_err"].number();
    double b = comparisonEntry(sch, key, "schematic-vs-kit")["median_rel_err"].number();
    double d = comparisonEntry(delta, key, "extracted-vs-schematic")["median_rel_err"].number();
    tables.row({libLocalName(t["cell"].str()), t["arc"].str(), t["table"].str(), pct1(e), pct1(b),
                signed1(e - b), pct1(d)});
  }
  auto sch_scalars = byKey(sch_vs_kit["scalars"], true);
  MarkdownTable caps({"cell", "pin capacitance", "kit fF", "schematic fF (err %)",
                      "extracted fF (err %)"});
  const Json &scalars = ext_vs_kit["scalars"];
  for (size_t i = 0; i < scalars.size(); ++i) {
    const Json &c = scalars[i];
    if (!isCapacitance(c["what"].str())) continue;
    const Json &b = comparisonEntry(sch_scalars, c["cell"].str() + "|" + c["what"].str(),
                                    "schematic-vs-kit");
    caps.row({libLocalName(c["cell"].str()), c["what"].str(),
              formatFf(c["reference"].number()),
              formatFf(b["ours"].number()) + " (" + signed1(b["rel_err"].number()) + ")",
              formatFf(c["ours"].number()) + " (" + signed1(c["rel_err"].number()) + ")"});
  }
  return "Overall median |error| against the kit: extracted " +
         pct1(ext_vs_kit["median_rel_err"].number()) + " %, schematic " +
         pct1(sch_vs_kit["median_rel_err"].number()) +
         " %; extracted against schematic: median " +
         pct1(ext_vs_sch["median_rel_err"].number()) + " %.\n\n" + tables.str() + "\n" +
         caps.str();
}

}  // namespace aproscal
