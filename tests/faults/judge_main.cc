// fault_judge: the verdict on one planted fault (tests/faults/judge.hh), for tests/faults/run_fixed.sh.
//   fault_judge --results R.tsv --status N [--expect INSTANCE] [--clean]
// (no --expect: any instance; the draw's judge, tests/scripts/fault_draw.sh)
// Prints one line; exit 0 caught (with --clean: the clean run passes), 3 survived, 2 not judged.
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include "judge.hh"

using namespace obtra::faults;

int main(int argc, char** argv) {
  std::string results, expect;
  int status = -1;
  bool clean = false, have_status = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto next = [&]() -> std::string {
      if (i + 1 >= argc) {
        std::fprintf(stderr, "fault_judge: %s needs a value\n", a.c_str());
        std::exit(2);
      }
      return argv[++i];
    };
    if (a == "--results") results = next();
    else if (a == "--expect") expect = next();
    else if (a == "--status") status = std::stoi(next()), have_status = true;
    else if (a == "--clean") clean = true;
    else {
      std::fprintf(stderr, "fault_judge: unknown argument %s\n", a.c_str());
      return 2;
    }
  }
  if (results.empty() || !have_status || (clean && expect.empty())) {
    std::fprintf(stderr, "fault_judge: usage: --results R.tsv --status N [--expect INSTANCE] [--clean]\n");
    return 2;
  }
  std::ifstream in(results);
  std::stringstream ss;
  if (in) ss << in.rdbuf();
  Judgement j = clean ? judgeClean(ss.str(), bool(in), status, expect) : judge(ss.str(), bool(in), status, expect);
  std::printf("%s\n", j.line.c_str());
  if (clean) return j.outcome == Outcome::survived ? 0 : 2;
  return j.outcome == Outcome::caught ? 0 : j.outcome == Outcome::survived ? 3 : 2;
}
