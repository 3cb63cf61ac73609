#include "report/gate.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include "util/fs.hh"
#include "util/source_dir.hh"

namespace obtra {

namespace {

std::vector<std::string> splitTabs(const std::string& line) {
  std::vector<std::string> f;
  std::string cur;
  for (char c : line) {
    if (c == '\t') f.push_back(cur), cur.clear();
    else cur += c;
  }
  f.push_back(cur);
  return f;
}

// Data rows of a TSV whose first line names the columns; '#' lines and blank lines are comments.
std::vector<std::vector<std::string>> tsvRows(const std::string& text, const std::string& origin,
                                              const std::vector<std::string>& columns) {
  std::istringstream in(text);
  std::string line;
  std::vector<std::vector<std::string>> rows;
  bool header = false;
  int lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    auto f = splitTabs(line);
    if (!header) {
      if (f != columns) throw Error(fmt::format("{}:{}: expected the columns {}", origin, lineno, fmt::join(columns, ", ")));
      header = true;
      continue;
    }
    if (f.size() != columns.size())
      throw Error(fmt::format("{}:{}: {} fields, expected {}", origin, lineno, f.size(), columns.size()));
    rows.push_back(f);
  }
  if (!header) throw Error(origin + ": no header line");
  return rows;
}

double medianOf(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

std::string sourcePath(const char* env, const std::string& rel) {
  const char* e = std::getenv(env);
  return e && *e ? e : sourceDir() + "/" + rel;
}

}  // namespace

double Gate::resolution() const {
  if (unit == "relative") return 0.001;
  if (unit == "C") return 0.01;
  return 1;
}

std::string Gate::formatValue(double v) const {
  if (unit == "relative") return fmt::format("{:+.1f} %", v * 100);
  if (unit == "C") return fmt::format("{:+.2f} C", v);
  return fmt::format("{:g}", v);
}

std::string Gate::boundText() const {
  std::string b = unit == "relative" ? fmt::format("{:g} %", bound * 100) : unit == "C" ? fmt::format("{:g} C", bound)
                                                                                         : fmt::format("{:g}", bound);
  std::string what = stat == GateStat::median ? "median " : "";
  // No '|' here: the text stands in markdown tables.
  switch (side) {
    case GateSide::both: return what + "within ±" + b;
    case GateSide::upper: return what + "<= " + b;
  }
  return b;
}

std::vector<Gate> parseGates(const std::string& text, const std::string& origin) {
  std::vector<Gate> gates;
  std::set<std::string> ids;
  for (auto& f : tsvRows(text, origin, {"id", "measures", "unit", "statistic", "side", "bound", "kinds", "source"})) {
    Gate g;
    g.id = f[0], g.measures = f[1], g.unit = f[2], g.source = f[7];
    if (g.id.empty() || !ids.insert(g.id).second) throw Error(origin + ": empty or repeated gate id '" + g.id + "'");
    if (g.unit != "relative" && g.unit != "C" && g.unit != "count")
      throw Error(origin + ": gate " + g.id + ": unit '" + g.unit + "' (relative, C, count)");
    if (f[3] == "worst") g.stat = GateStat::worst;
    else if (f[3] == "median") g.stat = GateStat::median;
    else throw Error(origin + ": gate " + g.id + ": statistic '" + f[3] + "' (worst, median)");
    if (f[4] == "both") g.side = GateSide::both;
    else if (f[4] == "upper") g.side = GateSide::upper;
    else throw Error(origin + ": gate " + g.id + ": side '" + f[4] + "' (both or upper)");
    char* end = nullptr;
    g.bound = std::strtod(f[5].c_str(), &end);
    if (f[5].empty() || *end || !std::isfinite(g.bound) || g.bound < 0)
      throw Error(origin + ": gate " + g.id + ": bound '" + f[5] + "' is not a number >= 0");
    std::istringstream ks(f[6]);
    std::string k;
    while (std::getline(ks, k, ','))
      if (!k.empty()) g.kinds.push_back(k);
    if (g.kinds.empty()) throw Error(origin + ": gate " + g.id + " names no kind of value");
    gates.push_back(g);
  }
  return gates;
}

const std::vector<Gate>& declaredGates() {
  static const std::vector<Gate> gates = [] {
    std::string path = sourcePath("OBTRA_GATES", "tests/gates.tsv");
    if (!fileExists(path)) throw Error("gate declarations not found: " + path);
    return parseGates(readFile(path), path);
  }();
  return gates;
}

const Gate& gate(const std::string& id) {
  for (auto& g : declaredGates())
    if (g.id == id) return g;
  throw Error("no gate '" + id + "' is declared in tests/gates.tsv");
}

std::string GateResult::measured() const {
  if (!message.empty()) return message;
  if (!gate) return "-";
  // Worst and median both, and the point of the worst, whichever of them the gate bounds.
  auto med = [&] {
    return gate->unit == "relative" ? fmt::format("{:.2f} %", median_abs * 100)
                                    : fmt::format("{:.2f}{}", median_abs, gate->unit == "C" ? " C" : "");
  };
  std::string at = where.empty() ? "" : " at " + where;
  if (n <= 1) return gate->formatValue(worst) + (where.empty() ? "" : " (" + where + ")");
  if (gate->stat == GateStat::median)
    return fmt::format("median {}, worst {}{}, n {}", med(), gate->formatValue(worst), at, n);
  return fmt::format("worst {}{}, median {}, n {}", gate->formatValue(worst), at, med(), n);
}

GateResult evaluate(const Gate& g, const std::string& instance, const std::string& label,
                    const std::vector<GateValue>& values) {
  GateResult r;
  r.instance = instance, r.label = label, r.gate = &g;
  r.n = static_cast<int>(values.size());
  if (values.empty()) {
    r.message = fmt::format("gate {} ({}): empty sample, nothing measured", g.id, instance);
    return r;
  }
  for (auto& x : values)
    if (!std::isfinite(x.v)) {
      r.message = fmt::format("gate {} ({}): {} at {}", g.id, instance, x.v, x.where.empty() ? "a point" : x.where);
      return r;
    }
  bool magnitude = g.side != GateSide::upper;
  std::vector<double> m;
  const GateValue* worst = &values[0];
  for (auto& x : values) {
    double a = magnitude ? std::fabs(x.v) : x.v;
    m.push_back(std::fabs(x.v));
    if (a > (magnitude ? std::fabs(worst->v) : worst->v)) worst = &x;
  }
  r.where = worst->where;
  r.worst = worst->v;
  r.median_abs = medianOf(m);
  if (g.stat == GateStat::worst) {
    r.value = worst->v;
  } else {
    std::vector<double> s;
    for (auto& x : values) s.push_back(magnitude ? std::fabs(x.v) : x.v);
    r.value = medianOf(s);
  }
  switch (g.side) {
    case GateSide::both: r.pass = std::fabs(r.value) <= g.bound; break;
    case GateSide::upper: r.pass = r.value <= g.bound; break;
  }
  return r;
}

GateResult evaluate(const Gate& g, const std::string& instance, const std::string& label,
                    const std::vector<ErrorSample>& samples) {
  std::vector<GateValue> v;
  for (auto& s : samples) v.push_back({s.rel(), s.where});
  return evaluate(g, instance, label, v);
}

GateResult evaluateOne(const Gate& g, const std::string& instance, const std::string& label, double value,
                       const std::string& where) {
  return evaluate(g, instance, label, std::vector<GateValue>{{value, where}});
}

std::vector<GateResult> evaluatePerKind(const Gate& g, const std::string& prefix, const std::string& label,
                                        const std::map<std::string, std::vector<GateValue>>& by_kind,
                                        const std::vector<std::string>& kinds) {
  std::vector<GateResult> out;
  for (auto& k : kinds.empty() ? g.kinds : kinds) {
    if (std::find(g.kinds.begin(), g.kinds.end(), k) == g.kinds.end())
      throw Error("gate " + g.id + " is not declared for the kind '" + k + "' (tests/gates.tsv)");
    std::string l = label;
    for (size_t at; (at = l.find("{kind}")) != std::string::npos;) l.replace(at, 6, k);
    auto it = by_kind.find(k);
    out.push_back(evaluate(g, g.id + "/" + prefix + "/" + k, l, it == by_kind.end() ? std::vector<GateValue>{} : it->second));
  }
  return out;
}

std::map<std::string, std::vector<GateValue>> relativeByKind(const std::map<std::string, std::vector<ErrorSample>>& by_kind) {
  std::map<std::string, std::vector<GateValue>> out;
  for (auto& [k, es] : by_kind) {
    auto& v = out[k];
    for (auto& e : es) v.push_back({e.rel(), e.where});
  }
  return out;
}

CheckRow gatedRow(const GateResult& r) {
  if (!r.gate) throw Error("gatedRow: no gate for " + r.instance);
  return {r, "", ""};
}

CheckRow infoRow(const std::string& label, const std::string& measured, const std::string& why_no_bound) {
  CheckRow row;
  row.result.label = label;
  row.info_measured = measured, row.info_why = why_no_bound;
  return row;
}

std::vector<GateResult> gateResults(const std::vector<CheckRow>& rows) {
  std::vector<GateResult> out;
  for (auto& r : rows)
    if (!r.info()) out.push_back(r.result);
  return out;
}

std::string checkTable(const std::vector<CheckRow>& rows, const Reconciled& rc) {
  std::string md = "| id | check | measured | bound | result |\n|---|---|---|---|---|\n";
  size_t k = 0;
  for (auto& r : rows) {
    if (r.info()) {
      md += fmt::format("| - | {} | {} | no bound: {} | info |\n", r.result.label, r.info_measured, r.info_why);
      continue;
    }
    md += fmt::format("| {} | {} | {} | {} | {} |\n", r.result.instance, r.result.label, r.result.measured(),
                      r.result.gate->boundText(), verdictName(rc.verdicts.at(k++)));
  }
  for (auto* n : rc.unmeasured)
    md += fmt::format("| {} | {} | - | {} | {} |\n", n->id, n->figure, n->bound, verdictName(Verdict::listed_not_measured));
  return md;
}

const char* const kCheckRun = "obtra check";

double NotYetMet::recorded(const Gate& g) const {
  if (notBuilt() || measured.rfind("no value: ", 0) == 0) return std::numeric_limits<double>::quiet_NaN();
  const std::string key = g.stat == GateStat::median ? "median " : "worst ";
  size_t at = measured.find(key);
  if (at == std::string::npos) throw Error(fmt::format("not-yet-met row {}: measured '{}' states no {}", id, measured, key));
  const char* p = measured.c_str() + at + key.size();
  char* end = nullptr;
  double v = std::strtod(p, &end);
  if (end == p || !std::isfinite(v)) throw Error(fmt::format("not-yet-met row {}: no number after '{}' in '{}'", id, key, measured));
  return g.unit == "relative" ? v / 100 : v;
}

std::vector<NotYetMet> parseNotYetMet(const std::string& text, const std::string& origin) {
  std::vector<NotYetMet> list;
  std::set<std::string> ids;
  for (auto& f : tsvRows(text, origin, {"id", "figure", "bound", "measured", "by", "reason"})) {
    if (f[0].empty() || !ids.insert(f[0]).second) throw Error(origin + ": empty or repeated id '" + f[0] + "'");
    if (f[5].empty()) throw Error(origin + ": " + f[0] + " gives no reason");
    if (f[4].empty()) throw Error(origin + ": " + f[0] + " names no run that measures it ('by')");
    NotYetMet n{f[0], f[1], f[2], f[3], f[4], f[5]};
    if (n.notBuilt() != (n.measured == "not built"))
      throw Error(origin + ": " + f[0] + ": a row not built says 'not built' both as measured and as by");
    if (n.byScript()) {
      if (n.measured.empty()) throw Error(origin + ": " + f[0] + " records no measured value");
    } else if (!n.notBuilt()) {
      std::string gid = n.id.substr(0, n.id.find('/'));
      const Gate* g = nullptr;
      for (auto& d : declaredGates())
        if (d.id == gid) g = &d;
      if (!g) throw Error(origin + ": " + f[0] + " names no declared gate");
      n.recorded(*g);  // an Error when the recorded value cannot be read
    }
    list.push_back(n);
  }
  return list;
}

std::string notYetMetPath() { return sourcePath("OBTRA_NOT_YET_MET", "tests/not_yet_met.tsv"); }

std::vector<NotYetMet> loadNotYetMet(const std::string& path) {
  if (!fileExists(path)) throw Error("the not-yet-met list is missing: " + path);
  return parseNotYetMet(readFile(path), path);
}

Reconciled reconcile(const std::vector<GateResult>& results, const std::vector<NotYetMet>& list, const std::string& run) {
  Reconciled rc;
  std::map<std::string, const NotYetMet*> listed;
  for (auto& n : list) listed[n.id] = &n;
  std::set<std::string> seen;
  for (auto& r : results) {
    seen.insert(r.instance);
    auto it = listed.find(r.instance);
    if (it == listed.end()) {
      rc.verdicts.push_back(r.pass ? Verdict::pass : Verdict::fail);
      continue;
    }
    if (r.pass) {
      rc.verdicts.push_back(Verdict::listed_but_passes);
      continue;
    }
    // A listed miss may move, but not past its recorded value by more than the gate's bound.
    double rec = it->second->recorded(*r.gate);
    bool grew = r.gate->side == GateSide::both && std::isfinite(rec) &&
                !(std::fabs(r.value) <= std::fabs(rec) + r.gate->bound);
    rc.verdicts.push_back(grew ? Verdict::listed_grew : Verdict::not_yet_met);
  }
  for (auto& n : list)
    if (!seen.count(n.id) && n.by == run) rc.unmeasured.push_back(&n);
  return rc;
}

int Reconciled::failures() const {
  int f = static_cast<int>(unmeasured.size());
  for (auto v : verdicts) f += v == Verdict::fail || v == Verdict::listed_but_passes || v == Verdict::listed_grew;
  return f;
}

std::string verdictName(Verdict v) {
  switch (v) {
    case Verdict::pass: return "pass";
    case Verdict::fail: return "FAIL";
    case Verdict::not_yet_met: return "not yet met (listed)";
    case Verdict::listed_but_passes: return "FAIL: passes now, remove it from tests/not_yet_met.tsv";
    case Verdict::listed_not_measured: return "FAIL: listed but not measured by this run";
    case Verdict::listed_grew: return "FAIL: listed, but past its recorded value by more than the bound";
  }
  return "?";
}

std::string verdictKey(Verdict v) {
  switch (v) {
    case Verdict::pass: return "pass";
    case Verdict::fail: return "fail";
    case Verdict::not_yet_met: return "not_yet_met";
    case Verdict::listed_but_passes: return "listed_but_passes";
    case Verdict::listed_not_measured: return "listed_not_measured";
    case Verdict::listed_grew: return "listed_grew";
  }
  return "?";
}

namespace {
std::string& gateResultsFile() {
  static std::string path;
  return path;
}
std::string tsvField(std::string s) {
  for (auto& c : s)
    if (c == '\t' || c == '\n' || c == '\r') c = ' ';
  return s;
}
}  // namespace

void setGateResultsFile(const std::string& path) {
  gateResultsFile() = path;
  if (!path.empty()) std::remove(path.c_str());
}

void writeGateResults(const std::string& run, const std::vector<GateResult>& results, const Reconciled& rc) {
  if (gateResultsFile().empty()) return;
  std::string out = "# obtra gate results: " + tsvField(run) +
                    "\ninstance\tgate\tverdict\tvalue\tworst\tmedian_abs\tbound\tside\tn\twhere\tmessage\n";
  for (size_t k = 0; k < results.size(); ++k) {
    const GateResult& r = results[k];
    out += fmt::format("{}\t{}\t{}\t{:.9g}\t{:.9g}\t{:.9g}\t{:.9g}\t{}\t{}\t{}\t{}\n", tsvField(r.instance),
                       r.gate ? r.gate->id : "", verdictKey(rc.verdicts.at(k)), r.value, r.worst, r.median_abs,
                       r.gate ? r.gate->bound : NAN, r.gate && r.gate->side == GateSide::upper ? "upper" : "both", r.n,
                       tsvField(r.where), tsvField(r.message));
  }
  writeFileAtomic(gateResultsFile(), out);
}

std::string notYetMetTable(const std::vector<GateResult>& results, const std::vector<NotYetMet>& list) {
  std::map<std::string, const GateResult*> by_id;
  for (auto& r : results) by_id[r.instance] = &r;
  std::string md = fmt::format(
      "Figures not yet met (tests/not_yet_met.tsv, {} rows; each names what Obtra leaves out of what it writes and "
      "serves until it passes; no release while the list holds a row):\n\n",
      list.size());
  md += "| id | figure | bound | measured in this run | at the last recorded run | measured by | reason |\n"
        "|---|---|---|---|---|---|---|\n";
  for (auto& n : list) {
    auto it = by_id.find(n.id);
    std::string now = it != by_id.end() ? it->second->measured() + (it->second->pass ? " (passes: remove the row)" : "")
                      : n.notBuilt() ? "not built"
                                     : "not measured by this run";
    md += fmt::format("| {} | {} | {} | {} | {} | {} | {} |\n", n.id, n.figure, n.bound, now, n.measured, n.by, n.reason);
  }
  return md;
}

}  // namespace obtra
