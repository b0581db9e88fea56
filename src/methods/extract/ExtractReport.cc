#include "methods/extract/ExtractReport.hh"

#include <algorithm>
#include <cstdio>
#include <map>

#include "char/CellNetlist.hh"
#include "methods/extract/ExtractCheck.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

std::string fmt(const char *f, double a) {
  char buf[64];
  std::snprintf(buf, sizeof buf, f, a);
  return buf;
}

std::string shortName(const std::string &cell) {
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
};

// Per cell: one summary row and the per-net rows; adds to the totals.
void cellMarkdown(const std::string &cell, const PortCheck &p, const DeviceCheck &d,
                  const std::vector<StyleComparison> &nets,
                  const std::vector<std::string> &ports,
                  const std::map<std::string, double> &res, Totals &t, std::string &rows,
                  std::string &net_rows) {
  rows += "| " + shortName(cell) + " | " + (p.same_set ? "yes" : "NO") + " | " +
          (p.same_order ? "yes" : "no") + " | " + std::to_string(d.extracted_count) + "/" +
          std::to_string(d.schematic_count) + (d.match ? " match" : " DIFFER") + " |\n";
  for (const StyleComparison &s : nets) {
    t.coupling += s.c.coupling;
    t.sub_c += s.c.substrate;
    t.sub_rc += s.rc.substrate;
    t.total_c += s.c.total;
    t.total_rc += s.rc.total;
    ++t.nets;
    double r = res.count(s.net) ? res.at(s.net) : 0.0;
    if (std::find(ports.begin(), ports.end(), s.net) != ports.end()) {
      ++t.r_nets;
      t.r_coupling += s.c.coupling;
      t.r_sub_c += s.c.substrate;
      t.r_sub_rc += s.rc.substrate;
    }
    net_rows += "| " + shortName(cell) + " | " + s.net + " | " + fmt("%.3f", s.c.total * 1e15) +
                " | " + fmt("%.3f", s.rc.total * 1e15) + " | " +
                fmt("%.3f", s.c.coupling * 1e15) + " | " + fmt("%.3f", s.c.substrate * 1e15) +
                " | " + fmt("%.3f", s.rc.substrate * 1e15) + " | " +
                fmt("%.3f", s.excess_over_coupling) + " | " + fmt("%.0f", r) + " |\n";
  }
}

}  // namespace

ExtractCheckResult checkExtraction(const std::string &schematic_path,
                                   const std::string &c_path, const std::string &rc_path,
                                   const std::vector<std::string> &cells,
                                   const std::string &substrate) {
  std::string sch_text = readFile(schematic_path), c_text = readFile(c_path),
              rc_text = readFile(rc_path);
  ExtractCheckResult r;
  r.pass = true;
  Json jcells = Json::array();
  Totals t;
  std::string rows, net_rows;
  for (const std::string &cell : cells) {
    ExtNetlist sch = parseExtNetlist(parseCellNetlist(sch_text, cell, schematic_path));
    ExtNetlist c = parseExtNetlist(parseCellNetlist(c_text, cell, c_path));
    ExtNetlist rc = parseExtNetlist(parseCellNetlist(rc_text, cell, rc_path));
    PortCheck p = comparePorts(sch.cell.ports, c.cell.ports);
    PortCheck prc = comparePorts(sch.cell.ports, rc.cell.ports);
    DeviceCheck d = compareDevices(sch, c);
    DeviceCheck drc = compareDevices(sch, rc);
    if (!p.same_set || !prc.same_set || !d.match || !drc.match) {
      r.pass = false;
      r.summary += "extract: " + cell + ": ports or devices differ from " + schematic_path +
                   " (missing: " + join(p.missing) + "; extra: " + join(p.extra) + "; " +
                   join(d.differences) + ")\n";
    }
    jcells.push(extractCellJson(sch, c, rc, substrate));
    cellMarkdown(cell, p, d, compareStyles(c, rc, substrate), c.cell.ports, netResistance(rc), t, rows,
                 net_rows);
  }
  double excess = t.coupling > 0.0 ? (t.sub_rc - t.sub_c) / t.coupling : 0.0;
  double r_excess = t.r_coupling > 0.0 ? (t.r_sub_rc - t.r_sub_c) / t.r_coupling : 0.0;
  double l_coupling = t.coupling - t.r_coupling;
  double l_excess = l_coupling > 0.0
                        ? ((t.sub_rc - t.r_sub_rc) - (t.sub_c - t.r_sub_c)) / l_coupling
                        : 0.0;
  r.json = Json::object();
  r.json.set("schematic", schematic_path).set("c", c_path).set("rc", rc_path);
  r.json.set("substrate", substrate).set("pass", r.pass);
  Json tot = Json::object();
  tot.set("coupling_fF", t.coupling * 1e15).set("substrate_c_fF", t.sub_c * 1e15);
  tot.set("substrate_rc_fF", t.sub_rc * 1e15).set("total_c_fF", t.total_c * 1e15);
  tot.set("total_rc_fF", t.total_rc * 1e15);
  tot.set("rc_excess_substrate_over_coupling", excess);
  tot.set("nets", t.nets).set("port_nets", t.r_nets);
  tot.set("rc_excess_over_coupling_port_nets", r_excess);
  tot.set("rc_excess_over_coupling_internal_nets", l_excess);
  r.json.set("all_nets", tot);
  r.json.set("cells", jcells);
  r.markdown = "# Magic extraction check\n\nSchematic `" + schematic_path + "`, lumped C `" +
               c_path + "`, extresist `" + rc_path + "`; substrate net " + substrate +
               ".\n\n| cell | ports (names) | same order | devices (model, W, L, nets) |\n"
               "|---|---|---|---|\n" + rows +
               "\nOver all nets of all cells: coupling " + fmt("%.3f", t.coupling * 1e15) +
               " fF; capacitance to substrate " + fmt("%.3f", t.sub_c * 1e15) +
               " fF (C style) and " + fmt("%.3f", t.sub_rc * 1e15) +
               " fF (RC style); (RC - C) substrate / coupling = " + fmt("%.3f", excess) +
               " (1 means the RC style counts each coupling capacitance a second time "
               "to substrate): " + fmt("%.3f", r_excess) + " over the " +
               std::to_string(t.r_nets) + " port nets (labelled; extresist processes these), " +
               fmt("%.3f", l_excess) + " over the " + std::to_string(t.nets - t.r_nets) +
               " internal nets.\n\n"
               "| cell | net | total C fF | total RC fF | coupling fF | substrate C fF | "
               "substrate RC fF | (RC-C) substrate / coupling | RC resistor sum ohm |\n"
               "|---|---|---|---|---|---|---|---|---|\n" + net_rows;
  r.summary += std::string("extract: ") + (r.pass ? "ports and devices match" : "MISMATCH") +
               " for " + std::to_string(cells.size()) + " cells; RC style adds " +
               fmt("%.3f", excess) + " x the coupling capacitance to substrate (" + fmt("%.3f", r_excess) +
               " x on the " + std::to_string(t.r_nets) + " port nets; total " +
               fmt("%.2f", t.total_c * 1e15) + " fF C style, " +
               fmt("%.2f", t.total_rc * 1e15) + " fF RC style)\n";
  return r;
}

}  // namespace aproscal

namespace aproscal {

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

const Json &need(const std::map<std::string, const Json *> &m, const std::string &key,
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
  auto sch = byKey(sch_vs_kit["tables"], false);
  auto delta = byKey(ext_vs_sch["tables"], false);
  std::string s =
      "Overall median |error| against the kit: extracted " +
      fmt("%.1f", 100 * ext_vs_kit["median_rel_err"].number()) + " %, schematic " +
      fmt("%.1f", 100 * sch_vs_kit["median_rel_err"].number()) +
      " %; extracted against schematic: median " +
      fmt("%.1f", 100 * ext_vs_sch["median_rel_err"].number()) + " %.\n\n"
      "| cell | arc | table | ext vs kit median % | sch vs kit median % | change (pts) | "
      "ext vs sch median % |\n|---|---|---|---:|---:|---:|---:|\n";
  const Json &tables = ext_vs_kit["tables"];
  for (size_t i = 0; i < tables.size(); ++i) {
    const Json &t = tables[i];
    std::string key = tableKey(t);
    double e = t["median_rel_err"].number();
    double b = need(sch, key, "schematic-vs-kit")["median_rel_err"].number();
    double d = need(delta, key, "extracted-vs-schematic")["median_rel_err"].number();
    s += "| " + shortName(t["cell"].str()) + " | " + t["arc"].str() + " | " +
         t["table"].str() + " | " + fmt("%.1f", 100 * e) + " | " + fmt("%.1f", 100 * b) +
         " | " + fmt("%+.1f", 100 * (e - b)) + " | " + fmt("%.1f", 100 * d) + " |\n";
  }
  auto sch_scalars = byKey(sch_vs_kit["scalars"], true);
  s += "\n| cell | pin capacitance | kit fF | schematic fF (err %) | extracted fF (err %) |\n"
       "|---|---|---:|---:|---:|\n";
  const Json &scalars = ext_vs_kit["scalars"];
  for (size_t i = 0; i < scalars.size(); ++i) {
    const Json &c = scalars[i];
    if (!isCapacitance(c["what"].str())) continue;
    const Json &b = need(sch_scalars, c["cell"].str() + "|" + c["what"].str(),
                         "schematic-vs-kit");
    s += "| " + shortName(c["cell"].str()) + " | " + c["what"].str() + " | " +
         fmt("%.3f", c["reference"].number() * 1e15) + " | " +
         fmt("%.3f", b["ours"].number() * 1e15) + " (" +
         fmt("%+.1f", 100 * b["rel_err"].number()) + ") | " +
         fmt("%.3f", c["ours"].number() * 1e15) + " (" +
         fmt("%+.1f", 100 * c["rel_err"].number()) + ") |\n";
  }
  return s;
}

}  // namespace aproscal
