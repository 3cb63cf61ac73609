#pragma once
#include <string>
#include <vector>

#include "charz/nldm.hh"
#include "report/stats.hh"

namespace obtra {

// One of our tables against the shipped table of the same arc and kind.
struct TableComparison {
  std::string cell, arc, kind;  // kind: cell_rise, rise_transition, ...
  ErrorStats stats;
};

// Every table entry of ours against the shipped entry (the same grid), for histograms.
struct EntryError {
  std::string cell, arc, kind;
  ErrorSample sample;
};
std::vector<EntryError> entryErrors(const CellTables& ours, const ShippedLibrary& shipped);

// Entries grouped per (cell, arc, kind), in the order each first appears.
std::vector<TableComparison> summarizeByTable(const std::vector<EntryError>& entries);

std::vector<TableComparison> compareWithShipped(const CellTables& ours, const ShippedLibrary& shipped);
// Input capacitance (rise/fall) of each pin against the shipped pin.
std::vector<TableComparison> compareCapacitance(const CellTables& ours, const ShippedLibrary& shipped);

// Read one table of a shipped arc in SI units (Error when absent).
Table2D shippedTable(const ShippedLibrary& lib, const std::string& cell_full, const Arc& arc,
                     const std::string& kind);

std::string comparisonMarkdown(const std::vector<TableComparison>& rows);

}  // namespace obtra
