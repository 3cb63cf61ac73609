#include "judge.hh"

#include <fmt/format.h>

#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <vector>

namespace obtra::faults {

namespace {

const std::vector<std::string> kColumns = {"instance", "gate",  "verdict", "value", "worst", "median_abs",
                                           "bound",    "side",  "n",       "where", "message"};

struct Row {
  std::map<std::string, std::string> f;
  double num(const std::string& k) const {
    const std::string& s = f.at(k);
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end) return NAN;
    return v;
  }
};

std::vector<std::string> splitTabs(const std::string& line) {
  std::vector<std::string> out;
  size_t a = 0;
  for (;;) {
    size_t b = line.find('\t', a);
    out.push_back(line.substr(a, b == std::string::npos ? std::string::npos : b - a));
    if (b == std::string::npos) break;
    a = b + 1;
  }
  return out;
}

// Rows of a results file; error names the first thing wrong with it.
std::vector<Row> parse(const std::string& text, std::string& error) {
  std::istringstream in(text);
  std::string line;
  std::vector<Row> rows;
  bool header = false;
  int lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    auto f = splitTabs(line);
    if (!header) {
      if (f != kColumns) {
        error = fmt::format("line {}: not the gate-results header", lineno);
        return {};
      }
      header = true;
      continue;
    }
    if (f.size() != kColumns.size()) {
      error = fmt::format("line {}: {} fields, expected {}", lineno, f.size(), kColumns.size());
      return {};
    }
    Row r;
    for (size_t k = 0; k < f.size(); ++k) r.f[kColumns[k]] = f[k];
    if (r.f["side"] != "both" && r.f["side"] != "upper") {
      error = fmt::format("line {}: side '{}'", lineno, r.f["side"]);
      return {};
    }
    if (std::isnan(r.num("bound"))) {
      error = fmt::format("line {}: bound '{}'", lineno, r.f["bound"]);
      return {};
    }
    rows.push_back(r);
  }
  if (!header) error = "no gate-results header";
  return rows;
}

// The gated statistic (value: the signed worst, or the median) against the bound.
bool pastBound(const Row& r) {
  double w = r.num("value"), b = r.num("bound");
  if (std::isnan(w)) return false;
  return r.f.at("side") == "upper" ? w > b : std::fabs(w) > b;
}

bool failing(const Row& r) { return r.f.at("verdict") == "fail" || r.f.at("verdict") == "listed_grew"; }

std::string show(const Row& r) {
  return fmt::format("{} {} (worst {} at {}; bound {}, {})", r.f.at("instance"), r.f.at("value"), r.f.at("worst"),
                     r.f.at("where"), r.f.at("bound"), r.f.at("side"));
}

Judgement make(Outcome o, const std::string& line) { return Judgement{o, line}; }

}  // namespace

Judgement judge(const std::string& text, bool present, int status, const std::string& expect) {
  if (status != 0 && status != 1)
    return make(Outcome::not_judged, fmt::format("not judged: exit status {} (a crash, a signal or a time-out, not a gate)", status));
  if (!present) return make(Outcome::not_judged, "not judged: no gate-results file (the run stopped before its gates)");
  std::string error;
  auto rows = parse(text, error);
  if (!error.empty()) return make(Outcome::not_judged, "not judged: gate-results file " + error);
  if (rows.empty()) return make(Outcome::not_judged, "not judged: the gate-results file holds no result");
  // How far past (or short of) its bound a row's statistic is: |value| / bound (upper: value / bound).
  auto ratio = [](const Row& r) {
    double v = r.num("value"), b = r.num("bound");
    if (std::isnan(v)) return -1.0;
    if (r.f.at("side") != "upper") v = std::fabs(v);
    return b > 0 ? v / b : (v > b ? HUGE_VAL : 0.0);
  };
  const Row* named = nullptr;
  const Row *most = nullptr, *nearest = nullptr, *unjudged = nullptr;
  int past = 0;
  for (auto& r : rows) {
    if (!expect.empty() && r.f.at("instance") != expect) continue;
    named = &r;
    if (failing(r) && status == 0)
      return make(Outcome::not_judged, "not judged: " + show(r) + " failed, yet the run exited 0");
    if (failing(r) && r.f.at("message").empty() && pastBound(r)) {
      ++past;
      if (!most || ratio(r) > ratio(*most)) most = &r;
    } else if (failing(r) && !r.f.at("message").empty()) {
      if (!unjudged) unjudged = &r;
    } else if (!nearest || ratio(r) > ratio(*nearest)) {
      nearest = &r;
    }
  }
  // Any instance (expect empty): the one most past its bound catches; a sample that could not be
  // judged beside no catch leaves the fault not judged.
  if (most)
    return make(Outcome::caught, "caught: " + show(*most) +
                                     (past > 1 ? fmt::format(" ({} instances failed past their bound)", past) : ""));
  if (!expect.empty() && !named) return make(Outcome::survived, "survived: " + expect + " was not evaluated by the run");
  if (expect.empty()) {
    if (unjudged) return make(Outcome::not_judged, "not judged: " + unjudged->f.at("instance") + ": " + unjudged->f.at("message"));
    if (status == 1) return make(Outcome::not_judged, "not judged: the run exited 1 with no gate failing past its bound");
    return make(Outcome::survived, "survived: no gate failed past its bound" +
                                       (nearest ? "; nearest: " + show(*nearest) : std::string()));
  }
  const Row& r = *named;
  if (!r.f.at("message").empty()) return make(Outcome::survived, "survived: " + expect + " was not judged: " + r.f.at("message"));
  if (!failing(r)) return make(Outcome::survived, "survived: " + show(r) + ", verdict " + r.f.at("verdict"));
  return make(Outcome::survived, "survived: " + show(r) + " is not past its bound");
}

Judgement judgeClean(const std::string& text, bool present, int status, const std::string& expect) {
  if (status != 0) return make(Outcome::not_judged, fmt::format("clean run: exit status {}", status));
  if (!present) return make(Outcome::not_judged, "clean run: no gate-results file");
  std::string error;
  auto rows = parse(text, error);
  if (!error.empty()) return make(Outcome::not_judged, "clean run: gate-results file " + error);
  for (auto& r : rows)
    if (r.f.at("instance") == expect) {
      if (r.f.at("verdict") == "pass" && r.f.at("message").empty() && !pastBound(r))
        return make(Outcome::survived, "clean run passes: " + show(r));  // survived = the clean run stands
      return make(Outcome::not_judged, "clean run does not pass: " + show(r) + ", verdict " + r.f.at("verdict"));
    }
  return make(Outcome::not_judged, "clean run: " + expect + " was not evaluated");
}

}  // namespace obtra::faults
