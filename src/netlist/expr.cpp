// kocgen: pull-down and pull-up expressions
#include "netlist/expr.hpp"

#include <cctype>
#include <set>

namespace kocgen {
namespace {

struct Parser {
    const std::string& s;
    size_t i = 0;

    [[noreturn]] void fail(const std::string& what) {
        throw ExprError("column " + std::to_string(i + 1) + " of \"" + s + "\": " + what);
    }
    void skip() {
        while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    }
    ExprPtr flatten(Expr::Kind k, std::vector<ExprPtr> parts) {
        if (parts.size() == 1) return parts[0];
        auto e = std::make_shared<Expr>();
        e->kind = k;
        for (auto& p : parts) {
            if (p->kind == k)  // A & (B & C) is one series chain
                e->parts.insert(e->parts.end(), p->parts.begin(), p->parts.end());
            else
                e->parts.push_back(p);
        }
        return e;
    }
    ExprPtr parse_or() {
        std::vector<ExprPtr> parts{parse_and()};
        skip();
        while (i < s.size() && s[i] == '|') {
            ++i;
            parts.push_back(parse_and());
            skip();
        }
        return flatten(Expr::Parallel, parts);
    }
    ExprPtr parse_and() {
        std::vector<ExprPtr> parts{parse_atom()};
        skip();
        while (i < s.size() && s[i] == '&') {
            ++i;
            parts.push_back(parse_atom());
            skip();
        }
        return flatten(Expr::Series, parts);
    }
    ExprPtr parse_atom() {
        skip();
        if (i >= s.size()) fail("expected a name or '(' but the expression ends");
        if (s[i] == '(') {
            ++i;
            auto e = parse_or();
            skip();
            if (i >= s.size() || s[i] != ')') fail("expected ')'");
            ++i;
            return e;
        }
        if (!(std::isalpha(static_cast<unsigned char>(s[i])) || s[i] == '_'))
            fail(std::string("unexpected '") + s[i] + "'");
        size_t b = i;
        while (i < s.size() && (std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '_')) ++i;
        auto e = std::make_shared<Expr>();
        e->name = s.substr(b, i - b);
        return e;
    }
};

void collect(const ExprPtr& e, std::vector<std::string>& out) {
    if (e->kind == Expr::Leaf) {
        for (auto& n : out)
            if (n == e->name) return;
        out.push_back(e->name);
        return;
    }
    for (auto& p : e->parts) collect(p, out);
}

}  // namespace

ExprPtr parse_expr(const std::string& text) {
    Parser p{text};
    auto e = p.parse_or();
    p.skip();
    if (p.i != text.size()) p.fail(std::string("unexpected '") + text[p.i] + "'");
    return e;
}

ExprPtr dual(const ExprPtr& e) {
    auto d = std::make_shared<Expr>(*e);
    if (e->kind == Expr::Leaf) return d;
    d->kind = e->kind == Expr::Series ? Expr::Parallel : Expr::Series;
    d->parts.clear();
    for (auto& p : e->parts) d->parts.push_back(dual(p));
    return d;
}

std::vector<std::string> gate_names(const ExprPtr& e) {
    std::vector<std::string> out;
    collect(e, out);
    return out;
}

std::string to_string(const ExprPtr& e) {
    if (e->kind == Expr::Leaf) return e->name;
    std::string sep = e->kind == Expr::Series ? " & " : " | ";
    std::string out = "(";
    for (size_t k = 0; k < e->parts.size(); ++k) out += (k ? sep : "") + to_string(e->parts[k]);
    return out + ")";
}

std::string parallel_repeat(const ExprPtr& e) {
    if (e->kind == Expr::Leaf) return "";
    std::set<std::string> seen;
    for (auto& part : e->parts) {
        std::string text = to_string(part);
        if (e->kind == Expr::Parallel && !seen.insert(text).second) return text;
        std::string inner = parallel_repeat(part);
        if (!inner.empty()) return inner;
    }
    return "";
}

}  // namespace kocgen
