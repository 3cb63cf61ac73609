#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "spice/cache.hh"
#include "spice/hash.hh"
#include "util/fs.hh"

using namespace obtra;
namespace fs = std::filesystem;

#include "cases.hh"

// A fresh, empty folder of the test's own.
static std::string freshDir(const std::string& name) { return tempDir("cache-" + name); }

TEST(Cache, RoundTripKeepsFullPrecision) {
  Cache c(freshDir("rt"));
  std::string key = hash128Hex("deck text");
  c.put(key, CachedPoint{true, {{"dly_r", 4.3698912345678e-11}}, ""});
  auto p = c.get(key);
  ASSERT_TRUE(p);
  EXPECT_TRUE(p->ok);
  EXPECT_EQ(p->values.at("dly_r"), 4.3698912345678e-11);
}

TEST(Cache, FailuresAreCachedAsFailures) {
  Cache c(freshDir("fail"));
  c.put("abcd", CachedPoint{false, {}, "measure dly_r failed"});
  auto p = c.get("abcd");
  ASSERT_TRUE(p);
  EXPECT_FALSE(p->ok);
  EXPECT_EQ(p->error, "measure dly_r failed");
}

TEST(Cache, TruncatedOrAlteredEntryIsAMiss) {
  Cache c(freshDir("corrupt"));
  c.put("k1", CachedPoint{true, {{"x", 1.0}}, ""});
  c.put("k2", CachedPoint{true, {{"x", 2.0}}, ""});
  std::string t = readFile(c.pathFor("k1"));
  { std::ofstream(c.pathFor("k1"), std::ios::trunc) << t.substr(0, t.size() / 2); }
  std::string t2 = readFile(c.pathFor("k2"));
  t2[t2.find("2.0")] = '3';
  { std::ofstream(c.pathFor("k2"), std::ios::trunc) << t2; }
  EXPECT_FALSE(c.get("k1"));
  EXPECT_FALSE(c.get("k2"));
  EXPECT_EQ(c.corruptSeen(), 2);
}

TEST(Cache, KeysDependOnEveryByte) {
  EXPECT_NE(hash128Hex("vdd vpwr 0 1.8"), hash128Hex("vdd vpwr 0 1.80"));
  EXPECT_EQ(hash128Hex("x").size(), 32u);
}

TEST(Files, AtomicWriteReplacesWholeFile) {
  std::string d = freshDir("atomic");
  std::string f = d + "/a.lib";
  writeFileAtomic(f, "first");
  writeFileAtomic(f, "second");
  EXPECT_EQ(readFile(f), "second");
  for (auto& e : fs::directory_iterator(d)) EXPECT_EQ(e.path().filename(), "a.lib");
}
