#pragma once
#include <nlohmann/json.hpp>

#include <string>

#include "util/fs.hh"

namespace obtra {

// Reads a model saved as JSON: `build` takes the parsed document; a parse error, a missing key or a
// wrong type becomes one Error (an Error from `build` passes as it is) naming what and where ("malformed ring model F: ...").
template <class Build>
auto readJsonModel(const std::string& text, const std::string& what, const std::string& origin, Build&& build) {
  try {
    return build(nlohmann::json::parse(text));
  } catch (const Error&) {
    throw;  // already names its file
  } catch (const std::exception& e) {
    throw Error("malformed " + what + " " + origin + ": " + e.what());
  }
}

}  // namespace obtra
