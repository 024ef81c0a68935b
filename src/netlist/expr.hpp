// kocgen: pull-down and pull-up expressions: names joined by & (series) and | (parallel).
#pragma once
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace kocgen {

struct ExprError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Expr {
    enum Kind { Leaf, Series, Parallel } kind = Leaf;
    std::string name;                          // Leaf: the gate net
    std::vector<std::shared_ptr<Expr>> parts;  // Series / Parallel, in the order written
};
using ExprPtr = std::shared_ptr<Expr>;

// & binds tighter than |; parentheses group. Throws ExprError with the column of the fault.
ExprPtr parse_expr(const std::string& text);

// Swap series and parallel at every level (the complementary pull-up).
ExprPtr dual(const ExprPtr& e);

// Every gate net named, in first-seen order.
std::vector<std::string> gate_names(const ExprPtr& e);

std::string to_string(const ExprPtr& e);

// The first branch that a parallel group holds twice ("A" in "(A | A) & B"), or "".
std::string parallel_repeat(const ExprPtr& e);

}  // namespace kocgen
