#include <gtest/gtest.h>

#include <map>
#include <sstream>

#include "report/spef.hh"
#include "util/fs.hh"

using namespace obtra;

#include "cases.hh"

// Capacitance to ground per node, summed from the deck lines.
static std::map<std::string, double> groundCaps(const std::string& spice, double* between) {
  std::map<std::string, double> g;
  *between = 0;
  std::istringstream in(spice);
  std::string name, a, b, v;
  while (in >> name) {
    if (name[0] == '*') { std::getline(in, v); continue; }
    in >> a >> b >> v;
    if (name[0] != 'c') continue;
    if (b == "0") g[a] += std::stod(v);
    else *between += std::stod(v);
  }
  return g;
}

TEST(Spef, NamesUnitsAndNetworks) {
  auto nets = readSpef(readFile(cases() + "two_nets.spef"), "two_nets.spef");
  ASSERT_EQ(nets.size(), 2u);
  EXPECT_EQ(nets[0].name, "n1");
  EXPECT_EQ(nets[0].pins, (std::vector<std::string>{"u1:Y", "u2:A"}));
  ASSERT_EQ(nets[0].res.size(), 2u);
  EXPECT_EQ(nets[0].res[1].a, "n1:1");
  EXPECT_DOUBLE_EQ(nets[0].res[1].ohm, 30);
  EXPECT_DOUBLE_EQ(nets[0].caps[0].f, 1e-15);
  EXPECT_TRUE(nets[1].owns("y"));
  EXPECT_TRUE(nets[1].owns("y:1"));
  EXPECT_FALSE(nets[1].owns("u2:A"));
  EXPECT_EQ(spefNode("u2:A"), "spef_u2_A");
  EXPECT_EQ(spefNode("y"), "y");
}

// The coupling capacitor is listed twice; either way it must count once per net.
TEST(Spef, CouplingCountsOnce) {
  auto nets = readSpef(readFile(cases() + "two_nets.spef"), "two_nets.spef");
  double between = 0;
  auto g = groundCaps(spefToSpice(nets, true), &between);
  EXPECT_DOUBLE_EQ(between, 0);
  EXPECT_NEAR(g["spef_u2_A"], 3e-15, 1e-21);  // 1 fF own + 2 fF coupling, once
  EXPECT_NEAR(g["spef_y_1"], 4e-15, 1e-21);   // 2 fF own + 2 fF coupling, once
  g = groundCaps(spefToSpice(nets, false), &between);
  EXPECT_NEAR(between, 2e-15, 1e-21);
  EXPECT_NEAR(g["spef_u2_A"], 1e-15, 1e-21);
}

TEST(Spef, MalformedIsAnError) {
  EXPECT_THROW(readSpef("*D_NET *9 1\n", "bad.spef"), Error);  // not in the name map
  EXPECT_THROW(readSpef("*C_UNIT 1 PF\n", "empty.spef"), Error);  // no nets
  EXPECT_THROW(readSpef("*NAME_MAP\n*1 n\n*D_NET *1 1\n*CAP\n1 *1\n", "short.spef"), Error);
}
