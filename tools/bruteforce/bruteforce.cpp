// bruteforce: exhaustive placement referee
//
// It shares no code with src/, so that a fault in the placer's model cannot hide in both.

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ---------------------------------------------------------------------------------------
// errors

struct InputError {  // a missing or garbled input: exit 2
  std::string msg;
};

[[noreturn]] void fail_input(const std::string& msg) { throw InputError{msg}; }

std::string where(const std::string& file, int line) {
  return file + ":" + std::to_string(line);
}

// ---------------------------------------------------------------------------------------
// text helpers

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  size_t b = s.find_last_not_of(" \t\r\n");
  return s.substr(a, b - a + 1);
}

std::vector<std::string> split_ws(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream in(s);
  std::string t;
  while (in >> t) out.push_back(t);
  return out;
}

// A plain decimal in um ("0.13", "1", "0.105") as an integer count of nm. Refuses signs,
// exponents, and any length that is not a whole number of nm.
bool parse_um_as_nm(const std::string& text, long long& nm) {
  if (text.empty()) return false;
  size_t dot = text.find('.');
  std::string ip = text.substr(0, dot);
  std::string fp = dot == std::string::npos ? "" : text.substr(dot + 1);
  if (ip.empty() && fp.empty()) return false;
  for (char c : ip)
    if (c < '0' || c > '9') return false;
  for (char c : fp)
    if (c < '0' || c > '9') return false;
  if (ip.size() > 9) return false;
  while (fp.size() > 3 && fp.back() == '0') fp.pop_back();
  if (fp.size() > 3) return false;  // finer than 1 nm
  while (fp.size() < 3) fp.push_back('0');
  nm = (ip.empty() ? 0 : std::stoll(ip)) * 1000 + std::stoll(fp);
  return true;
}

bool parse_uint(const std::string& text, unsigned long long& v) {
  if (text.empty() || text.size() > 19) return false;
  for (char c : text)
    if (c < '0' || c > '9') return false;
  v = std::stoull(text);
  return true;
}

long long ceil_div(long long a, long long b) { return (a + b - 1) / b; }

// ---------------------------------------------------------------------------------------
// template

// region widths in nm, from the template's [rules] and [row]
struct Widths {
  long long end = 0;          // margin_a + cnt_c + cnt_a + cnt_f
  long long uncontacted = 0;  // gat_b, also the least poly spacing
  long long contacted = 0;    // cnt_f + cnt_a + cnt_f
  long long brk = 0;          // two contacted ends and act_b
  long long site = 0;
};

Widths read_template(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_input("cannot read template " + path);
  // section.key -> (value text, line)
  std::map<std::string, std::pair<std::string, int>> values;
  std::string section, raw;
  int lineno = 0;
  while (std::getline(in, raw)) {
    ++lineno;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '#') continue;
    if (line[0] == '[') {
      if (line.back() != ']' || line.size() < 3)
        fail_input(where(path, lineno) + ": garbled section line: " + line);
      section = trim(line.substr(1, line.size() - 2));
      continue;
    }
    size_t eq = line.find('=');
    if (eq == std::string::npos || trim(line.substr(0, eq)).empty())
      fail_input(where(path, lineno) + ": not a `key = value` line: " + line);
    std::string key = trim(line.substr(0, eq));
    std::string value = line.substr(eq + 1);
    size_t hash = value.find('#');  // only numbers are read, so a trailing comment is cut
    if (hash != std::string::npos) value = value.substr(0, hash);
    values[section + "." + key] = {trim(value), lineno};
  }
  auto get = [&](const std::string& name) -> long long {
    auto it = values.find(name);
    if (it == values.end()) fail_input(path + ": missing key " + name);
    long long nm = 0;
    if (!parse_um_as_nm(it->second.first, nm))
      fail_input(where(path, it->second.second) + ": " + name +
                 " is not a length in um: " + it->second.first);
    return nm;
  };
  long long act_b = get("rules.act_b"), gat_b = get("rules.gat_b");
  long long cnt_a = get("rules.cnt_a"), cnt_c = get("rules.cnt_c"), cnt_f = get("rules.cnt_f");
  long long grid = get("rules.grid"), psd_c = get("rules.psd_c");
  long long site = get("row.site"), psd_overhang = get("row.psd_overhang");
  if (grid <= 0) fail_input(path + ": rules.grid must be positive");
  if (site <= 0) fail_input(path + ": row.site must be positive");
  // ceil_to_grid(act_b / 2) = ceil(act_b / (2 grid)) * grid, exact in integers
  long long margin_a = std::max(ceil_div(act_b, 2 * grid) * grid, psd_c - psd_overhang);
  Widths w;
  w.end = margin_a + cnt_c + cnt_a + cnt_f;
  w.uncontacted = gat_b;
  w.contacted = 2 * cnt_f + cnt_a;
  w.brk = 2 * (cnt_f + cnt_a + cnt_c) + act_b;
  w.site = site;
  return w;
}

// ---------------------------------------------------------------------------------------
// netlist

struct Device {
  int drain = -1, gate = -1, source = -1;  // net ids
  long long l_nm = 0;
  int line = 0;
  bool present = false;
};

// A column holds an NMOS, a PMOS or both; a lone device has the column to itself.
struct Column {
  std::string key;
  Device dev[2];  // 0 = NMOS, 1 = PMOS

  bool full() const { return dev[0].present && dev[1].present; }
  const Device& any() const { return dev[0].present ? dev[0] : dev[1]; }
  long long length() const { return any().l_nm; }
};

struct Netlist {
  std::string file;
  std::string cell;
  std::vector<std::string> net_names;
  std::map<std::string, int> net_id;
  std::vector<Column> cols;
  std::set<int> ports;  // .SUBCKT names other than VDD and VSS
  int net(const std::string& name) {
    auto it = net_id.find(name);
    if (it != net_id.end()) return it->second;
    int id = static_cast<int>(net_names.size());
    net_names.push_back(name);
    net_id[name] = id;
    return id;
  }
  int lone() const {
    int count = 0;
    for (const Column& c : cols) count += !c.full();
    return count;
  }
};

const char* kRowName[2] = {"NMOS", "PMOS"};
const char* kPrefix[2] = {"MN_", "MP_"};

std::string upper(std::string s) {
  for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

Netlist read_cdl(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_input("cannot read netlist " + path);
  Netlist nl;
  nl.file = path;
  std::map<std::string, int> col_index;
  bool in_subckt = false, ended = false;
  std::string raw;
  int lineno = 0;
  while (std::getline(in, raw)) {
    ++lineno;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '*') continue;
    std::string at = where(path, lineno) + ": ";
    std::vector<std::string> tok = split_ws(line);
    std::string head = upper(tok[0]);
    if (ended) fail_input(at + "a line after .ENDS: " + line);
    if (head == ".SUBCKT") {
      if (in_subckt) fail_input(at + "a second .SUBCKT: " + line);
      if (tok.size() < 2) fail_input(at + ".SUBCKT without a name: " + line);
      in_subckt = true;
      nl.cell = tok[1];
      for (size_t i = 2; i < tok.size(); ++i)
        if (tok[i] != "VDD" && tok[i] != "VSS") nl.ports.insert(nl.net(tok[i]));
      continue;
    }
    if (head == ".ENDS") {
      if (!in_subckt) fail_input(at + ".ENDS before .SUBCKT: " + line);
      ended = true;
      continue;
    }
    if (!in_subckt) fail_input(at + "a line before .SUBCKT: " + line);
    if (head[0] != 'M') fail_input(at + "not a device line: " + line);

    // NAME DRAIN GATE SOURCE BULK MODEL w=..u l=..u
    if (tok.size() != 8)
      fail_input(at + "a device line needs 8 fields (NAME DRAIN GATE SOURCE BULK MODEL w=..u "
                      "l=..u), it has " + std::to_string(tok.size()) + ": " + line);
    const std::string& name = tok[0];
    int row;
    if (name.compare(0, 3, kPrefix[0]) == 0)
      row = 0;
    else if (name.compare(0, 3, kPrefix[1]) == 0)
      row = 1;
    else
      fail_input(at + "a device name must start with MN_ or MP_: " + line);
    std::string key = name.substr(3);
    if (key.empty()) fail_input(at + "a device name without a column key: " + line);
    const char* model = row == 0 ? "sg13_lv_nmos" : "sg13_lv_pmos";
    if (tok[5] != model)
      fail_input(at + name + " needs the model " + model + ", not " + tok[5] + ": " + line);
    long long w_nm = -1, l_nm = -1;
    for (int k = 6; k < 8; ++k) {
      const std::string& p = tok[k];
      long long* dst = nullptr;
      if (p.compare(0, 2, "w=") == 0) dst = &w_nm;
      else if (p.compare(0, 2, "l=") == 0) dst = &l_nm;
      long long v = 0;
      if (!dst || *dst != -1 || p.size() < 4 || p.back() != 'u' ||
          !parse_um_as_nm(p.substr(2, p.size() - 3), v) || v <= 0)
        fail_input(at + "garbled parameter " + p + " (want w=..u l=..u): " + line);
      *dst = v;
    }
    if (w_nm < 0 || l_nm < 0) fail_input(at + "a device needs both w= and l=: " + line);

    auto ci = col_index.find(key);
    if (ci == col_index.end()) {
      ci = col_index.emplace(key, static_cast<int>(nl.cols.size())).first;
      nl.cols.push_back(Column{key, {}});
    }
    Device& d = nl.cols[ci->second].dev[row];
    if (d.present)
      fail_input(at + "column " + key + " has a second " + kRowName[row] + " device (first at line " +
                 std::to_string(d.line) + "): " + line);
    d.present = true;
    d.line = lineno;
    d.drain = nl.net(tok[1]);
    d.gate = nl.net(tok[2]);
    d.source = nl.net(tok[3]);
    d.l_nm = l_nm;
  }
  if (!in_subckt) fail_input(path + ": no .SUBCKT line");
  if (!ended) fail_input(path + ": no .ENDS line");
  if (nl.cols.empty()) fail_input(path + ": no devices");

  // check the pairs of full columns
  bool row_used[2] = {false, false};
  for (const Column& c : nl.cols) {
    for (int r = 0; r < 2; ++r) row_used[r] = row_used[r] || c.dev[r].present;
    if (!c.full()) continue;
    const Device& n = c.dev[0];
    const Device& p = c.dev[1];
    int later = std::max(n.line, p.line);
    if (n.gate != p.gate)
      fail_input(where(path, later) + ": column " + c.key + ": NMOS gate " + nl.net_names[n.gate] +
                 " and PMOS gate " + nl.net_names[p.gate] + " differ");
    if (n.l_nm != p.l_nm)
      fail_input(where(path, later) + ": column " + c.key + ": NMOS l and PMOS l differ (" +
                 std::to_string(n.l_nm) + " nm, " + std::to_string(p.l_nm) + " nm)");
  }

  // A row without devices has no ends to state, and kocgen never derives one.
  for (int r = 0; r < 2; ++r)
    if (!row_used[r]) fail_input(path + ": the " + kRowName[r] + " row has no device");
  return nl;
}

// ---------------------------------------------------------------------------------------
// the model

// flip 0: source left, drain right; flip 1: drain left, source right.
int left_net(const Device& d, int flip) { return flip ? d.drain : d.source; }
int right_net(const Device& d, int flip) { return flip ? d.source : d.drain; }

struct Model {
  const Netlist* nl = nullptr;
  Widths w;
  int n = 0;
  long long fixed = 0;                   // 2 * END + sum of L
  std::vector<char> contacted[2];        // per row, per net: a shared region is contacted
  std::vector<std::string> why[2];       // per row, per net: the reason it is contacted

  Model(const Netlist& netlist, const Widths& widths) : nl(&netlist), w(widths) {
    n = static_cast<int>(netlist.cols.size());
    size_t nets = netlist.net_names.size();
    std::vector<int> degree[2];
    std::vector<char> on_row[2];
    std::vector<char> is_gate(nets, 0);
    for (int r = 0; r < 2; ++r) {
      degree[r].assign(nets, 0);
      on_row[r].assign(nets, 0);
    }

    // count terminals of the devices present
    fixed = 2 * w.end;
    for (const Column& c : netlist.cols) {
      fixed += c.length();
      for (int r = 0; r < 2; ++r) {
        const Device& d = c.dev[r];
        if (!d.present) continue;
        ++degree[r][d.drain];
        ++degree[r][d.source];
        on_row[r][d.drain] = on_row[r][d.source] = 1;
        is_gate[d.gate] = 1;
      }
    }

    // decide which shared regions need a contact
    for (int r = 0; r < 2; ++r) {
      contacted[r].assign(nets, 0);
      why[r].assign(nets, "");
      for (size_t id = 0; id < nets; ++id) {
        const std::string& name = netlist.net_names[id];
        std::string reason;
        if (name == "VDD" || name == "VSS")
          reason = "a rail";
        else if (netlist.ports.count(static_cast<int>(id)))
          reason = "a port";
        else if (is_gate[id])
          reason = "a gate net";
        else if (on_row[1 - r][id])
          reason = std::string("on the ") + kRowName[1 - r] + " row too";
        else if (degree[r][id] > 2)
          reason = "degree " + std::to_string(degree[r][id]) + " in the row";
        contacted[r][id] = !reason.empty();
        why[r][id] = reason;
      }
    }
  }

  // least gap in one row between two consecutive devices whose facing nets are a and b
  long long row_value(int row, int a, int b) const {
    if (a != b) return w.brk;
    return contacted[row][a] ? w.contacted : w.uncontacted;
  }
  long long sites(long long total) const { return ceil_div(total, w.site); }
};

// ---------------------------------------------------------------------------------------
// configuration count: n! x 4 for each full column x 2 for each lone one

// A decimal big integer in base 1e9 limbs, least first.
struct Big {
  std::vector<uint32_t> limb{1};
  void mul(uint32_t k) {
    uint64_t carry = 0;
    for (uint32_t& x : limb) {
      uint64_t v = static_cast<uint64_t>(x) * k + carry;
      x = static_cast<uint32_t>(v % 1000000000u);
      carry = v / 1000000000u;
    }
    while (carry) {
      limb.push_back(static_cast<uint32_t>(carry % 1000000000u));
      carry /= 1000000000u;
    }
  }
  std::string str() const {
    std::string s = std::to_string(limb.back());
    for (size_t i = limb.size() - 1; i-- > 0;) {
      char buf[16];
      std::snprintf(buf, sizeof buf, "%09u", limb[i]);
      s += buf;
    }
    return s;
  }
  bool greater_than(unsigned long long v) const {
    if (limb.size() > 3) return true;  // >= 1e27 > 2^64
    unsigned __int128 x = 0;
    for (size_t i = limb.size(); i-- > 0;) x = x * 1000000000u + limb[i];
    return x > v;
  }
};

Big configurations(const Netlist& nl) {
  Big b;
  for (size_t k = 2; k <= nl.cols.size(); ++k) b.mul(static_cast<uint32_t>(k));
  for (const Column& c : nl.cols) b.mul(c.full() ? 4 : 2);
  return b;
}

// ---------------------------------------------------------------------------------------
// enumeration

// One way to set a column: bit 0 the NMOS flip, bit 1 the PMOS flip. A lone column varies
// only its own row's bit, so it has two settings where a full one has four.
struct Setting {
  int code = 0;
  bool present[2] = {false, false};
  int left[2] = {-1, -1};
  int right[2] = {-1, -1};
};

// What a partial placement leaves for the next column, row by row: the right net of the
// row's last device (-1 before the first) and the distance from that device's right edge
// to the right edge of the last placed poly line.
struct Front {
  int net[2] = {-1, -1};
  long long slack[2] = {0, 0};
};

struct Search {
  const Model& m;
  int n;
  bool speedups;
  std::vector<std::vector<Setting>> settings;  // per column
  std::vector<long long> length;               // per column
  long long min_gap = 0;  // least gap between adjacent columns: a lower bound per gap

  // best so far
  int best_breaks = 1 << 30;
  long long best_sites = 1LL << 60;
  long long best_width = 1LL << 60;
  std::set<std::vector<int>> best_orders;
  unsigned long long leaves = 0;
  std::vector<int> order;

  Search(const Model& model, bool use_speedups)
      : m(model), n(model.n), speedups(use_speedups), order(model.n, -1) {
    // list each column's settings
    for (const Column& c : m.nl->cols) {
      std::vector<Setting> list;
      for (int code = 0; code < 4; ++code) {
        if ((!c.dev[0].present && (code & 1)) || (!c.dev[1].present && (code & 2))) continue;
        Setting s;
        s.code = code;
        for (int r = 0; r < 2; ++r) {
          if (!c.dev[r].present) continue;
          s.present[r] = true;
          s.left[r] = left_net(c.dev[r], (code >> r) & 1);
          s.right[r] = right_net(c.dev[r], (code >> r) & 1);
        }
        list.push_back(s);
      }
      settings.push_back(list);
      length.push_back(c.length());
    }

    // Two adjacent columns are at least the poly spacing apart, and at least the row value
    // in each row where both hold a device. A row with an empty slot bounds nothing here.
    min_gap = 1LL << 60;
    for (int a = 0; a < n; ++a)
      for (const Setting& sa : settings[a])
        for (int b = 0; b < n; ++b)
          for (const Setting& sb : settings[b]) {
            if (a == b) continue;
            long long gap = m.w.uncontacted;
            for (int r = 0; r < 2; ++r)
              if (sa.present[r] && sb.present[r])
                gap = std::max(gap, m.row_value(r, sa.right[r], sb.left[r]));
            min_gap = std::min(min_gap, gap);
          }
    if (n < 2) min_gap = 0;
  }

  // (breaks, sites) of a branch cannot reach the best: prune it
  bool hopeless(int breaks, long long width, int gaps_left) const {
    if (breaks > best_breaks) return true;
    if (breaks < best_breaks) return false;
    long long bound = m.fixed + width + gaps_left * min_gap;
    return m.sites(bound) > best_sites;
  }

  void leaf(int breaks, long long width) {
    ++leaves;
    long long total = m.fixed + width;
    long long sites = m.sites(total);
    if (breaks < best_breaks || (breaks == best_breaks && sites < best_sites)) {
      best_breaks = breaks;
      best_sites = sites;
      best_width = total;
      best_orders.clear();
    } else if (breaks != best_breaks || sites != best_sites) {
      return;
    }
    best_width = std::min(best_width, total);
    best_orders.insert(order);
  }

  // width is the sum of the gaps so far; the total adds 2 * END and every L
  void dfs(int pos, uint32_t used, const Front& front, int breaks, long long width) {
    if (pos == n) {
      leaf(breaks, width);
      return;
    }
    int gaps_left = n - 1 - pos;
    for (int c = 0; c < n; ++c) {
      if (used & (1u << c)) continue;
      uint32_t now = used | (1u << c);
      if (speedups && n >= 2 && pos > 0) {
        // mirror: only orders whose first column index is below the last one's
        int first = order[0];
        uint32_t above_first = ~((2u << first) - 1u);
        if (pos == n - 1 ? c < first : (((~now) & ((1u << n) - 1u) & above_first) == 0)) continue;
      }
      order[pos] = c;
      for (const Setting& s : settings[c]) {
        int b = breaks;
        long long gap = 0;
        if (pos > 0) {
          gap = m.w.uncontacted;
          for (int r = 0; r < 2; ++r) {
            if (!s.present[r] || front.net[r] < 0) continue;
            b += front.net[r] != s.left[r];
            gap = std::max(gap, m.row_value(r, front.net[r], s.left[r]) - front.slack[r]);
          }
          if (speedups && hopeless(b, width + gap, gaps_left)) continue;
        }
        Front next = front;
        for (int r = 0; r < 2; ++r) {
          if (s.present[r]) {
            next.net[r] = s.right[r];
            next.slack[r] = 0;
          } else {
            next.slack[r] += gap + length[c];
          }
        }
        dfs(pos + 1, now, next, b, width + gap);
      }
    }
    order[pos] = -1;
  }

  void run() {
    dfs(0, 0, Front{}, 0, 0);
    if (speedups && n >= 2) {
      // every mirrored order has the same cost and was left out of the search
      std::vector<std::vector<int>> found(best_orders.begin(), best_orders.end());
      for (std::vector<int> o : found) {
        std::reverse(o.begin(), o.end());
        best_orders.insert(o);
      }
    }
  }
};

std::string order_text(const Netlist& nl, const std::vector<int>& order) {
  std::string s;
  for (size_t i = 0; i < order.size(); ++i) {
    if (i) s += ' ';
    s += nl.cols[order[i]].key;
  }
  return s;
}

int enumerate(const Netlist& nl, const Widths& w, unsigned long long limit, bool speedups) {
  Model m(nl, w);
  Big count = configurations(nl);
  if (m.n > 31 || count.greater_than(limit)) {
    std::cerr << "error: " << count.str() << " configurations exceed the limit " << limit << "\n";
    return 3;
  }
  Search s(m, speedups);
  s.run();
  std::vector<std::string> lines;
  for (const std::vector<int>& o : s.best_orders) lines.push_back(order_text(nl, o));
  std::sort(lines.begin(), lines.end());
  std::cout << "cell = " << nl.cell << "\n"
            << "columns = " << m.n << "\n"
            << "lone_columns = " << nl.lone() << "\n"
            << "configurations = " << count.str() << "\n"
            << "evaluated = " << s.leaves << "\n"
            << "min_breaks = " << s.best_breaks << "\n"
            << "min_sites = " << s.best_sites << "\n"
            << "min_width_nm = " << s.best_width << "\n"
            << "optimal_orders = " << lines.size() << "\n";
  for (const std::string& l : lines) std::cout << "order = " << l << "\n";
  return 0;
}

// ---------------------------------------------------------------------------------------
// evaluation of a placement report

struct Region {
  bool empty = false;                  // `-`: the boundary lies inside a region
  std::string net, left, right, word;  // left/right only for a break
  std::string text;
};

int evaluate(const Netlist& nl, const Widths& w, const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_input("cannot read placement report " + path);
  std::map<std::string, std::pair<std::string, int>> kv;
  std::string raw;
  int lineno = 0;
  while (std::getline(in, raw)) {
    ++lineno;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '#') continue;
    size_t eq = line.find('=');
    if (eq == std::string::npos || trim(line.substr(0, eq)).empty())
      fail_input(where(path, lineno) + ": not a `key = value` line: " + line);
    std::string key = trim(line.substr(0, eq));
    if (kv.count(key))
      fail_input(where(path, lineno) + ": " + key + " given twice (first at line " +
                 std::to_string(kv[key].second) + ")");
    kv[key] = {trim(line.substr(eq + 1)), lineno};
  }
  auto get = [&](const std::string& key) -> const std::pair<std::string, int>& {
    auto it = kv.find(key);
    if (it == kv.end()) fail_input(path + ": missing key " + key);
    return it->second;
  };
  auto get_int = [&](const std::string& key) -> long long {
    const auto& v = get(key);
    unsigned long long x = 0;
    if (!parse_uint(v.first, x))
      fail_input(where(path, v.second) + ": " + key + " is not a whole number: " + v.first);
    return static_cast<long long>(x);
  };

  // read the report's fields
  std::string cell = get("cell").first;
  std::vector<std::string> columns = split_ws(get("columns").first);
  if (columns.empty()) fail_input(where(path, get("columns").second) + ": columns is empty");
  std::vector<int> flips[2];  // -1 for `-`
  std::vector<std::string> devices[2];
  std::vector<Region> regions[2];
  const char* flip_key[2] = {"nmos_flip", "pmos_flip"};
  const char* device_key[2] = {"nmos_devices", "pmos_devices"};
  const char* region_key[2] = {"nmos_regions", "pmos_regions"};
  auto count_error = [&](const char* key, size_t have, int line) {
    fail_input(where(path, line) + ": " + key + " has " + std::to_string(have) + " values for " +
               std::to_string(columns.size()) + " columns");
  };
  for (int r = 0; r < 2; ++r) {
    const auto& v = get(flip_key[r]);
    for (const std::string& t : split_ws(v.first)) {
      if (t != "0" && t != "1" && t != "-")
        fail_input(where(path, v.second) + ": " + flip_key[r] + " holds " + t + ", not 0, 1 or -");
      flips[r].push_back(t == "-" ? -1 : t == "1");
    }
    if (flips[r].size() != columns.size()) count_error(flip_key[r], flips[r].size(), v.second);

    const auto& dv = get(device_key[r]);
    devices[r] = split_ws(dv.first);
    if (devices[r].size() != columns.size()) count_error(device_key[r], devices[r].size(), dv.second);

    const auto& rv = get(region_key[r]);
    for (const std::string& t : split_ws(rv.first)) {
      Region g;
      g.text = t;
      if (t == "-") {
        g.empty = true;
        regions[r].push_back(g);
        continue;
      }
      size_t colon = t.rfind(':');
      if (colon == std::string::npos || colon == 0)
        fail_input(where(path, rv.second) + ": region " + t + " is not NET:WORD or -");
      g.net = t.substr(0, colon);
      g.word = t.substr(colon + 1);
      if (g.word != "end" && g.word != "contacted" && g.word != "shared" && g.word != "break")
        fail_input(where(path, rv.second) + ": region " + t +
                   ": the word must be end, contacted, shared or break");
      if (g.word == "break") {
        size_t slash = g.net.find('/');
        if (slash == std::string::npos || slash == 0 || slash + 1 == g.net.size() ||
            g.net.find('/', slash + 1) != std::string::npos)
          fail_input(where(path, rv.second) + ": break region " + t + " is not LEFT/RIGHT:break");
        g.left = g.net.substr(0, slash);
        g.right = g.net.substr(slash + 1);
      }
      regions[r].push_back(g);
    }
  }
  long long st_breaks = get_int("breaks");
  long long st_width = get_int("width_nm");
  long long st_sites = get_int("sites");

  std::vector<std::string> illegal, mismatch;
  auto verdict = [&](bool figures_done) {
    if (!figures_done) std::cout << "legal = no\n";
    for (const std::string& s : illegal) std::cout << s << "\n";
    for (const std::string& s : mismatch) std::cout << s << "\n";
    return illegal.empty() && mismatch.empty() ? 0 : 1;
  };

  // check the order against the netlist's columns
  std::map<std::string, int> key_index;
  for (size_t i = 0; i < nl.cols.size(); ++i) key_index[nl.cols[i].key] = static_cast<int>(i);
  std::vector<int> order;
  std::set<std::string> seen;
  for (const std::string& k : columns) {
    auto it = key_index.find(k);
    if (it == key_index.end())
      illegal.push_back("illegal: column " + k + " is not a column of the netlist");
    else if (!seen.insert(k).second)
      illegal.push_back("illegal: column " + k + " is placed twice");
    else
      order.push_back(it->second);
  }
  for (const Column& c : nl.cols)
    if (!seen.count(c.key)) illegal.push_back("illegal: column " + c.key + " is not placed");
  if (cell != nl.cell) mismatch.push_back("mismatch: cell " + cell + " stated, the netlist is " + nl.cell);
  if (!illegal.empty()) return verdict(false);

  // check every slot: `-` exactly where the column has no device in the row
  int n = static_cast<int>(order.size());
  auto present = [&](int r, int pos) { return nl.cols[order[pos]].dev[r].present; };
  bool flips_agree = true;
  for (int r = 0; r < 2; ++r) {
    std::string row = kRowName[r];
    for (int p = 0; p < n; ++p) {
      const std::string& key = nl.cols[order[p]].key;
      std::string at = "illegal: column " + std::to_string(p) + " (" + key + ") ";
      std::string device = kPrefix[r] + key;
      if (present(r, p) && flips[r][p] < 0) {
        illegal.push_back(at + "has " + device + " but " + flip_key[r] + " states -");
        flips_agree = false;
      } else if (!present(r, p) && flips[r][p] >= 0) {
        illegal.push_back(at + "has no " + row + " device but " + flip_key[r] + " states " +
                          std::to_string(flips[r][p]) + ", not -");
        flips_agree = false;
      }
      const std::string& stated = devices[r][p];
      if (present(r, p) && stated != device)
        illegal.push_back(at + "has " + device + " but " + device_key[r] + " states " + stated);
      else if (!present(r, p) && stated != "-")
        illegal.push_back(at + "has no " + row + " device but " + device_key[r] + " states " +
                          stated + ", not -");
    }
  }
  if (!flips_agree) return verdict(false);

  // place the columns at their least positions and count the breaks
  Model m(nl, w);
  const auto& name = nl.net_names;
  auto dev = [&](int r, int pos) -> const Device& { return nl.cols[order[pos]].dev[r]; };
  auto left_at = [&](int r, int pos) { return left_net(dev(r, pos), flips[r][pos]); };
  auto right_at = [&](int r, int pos) { return right_net(dev(r, pos), flips[r][pos]); };
  std::vector<long long> x(n, 0), len(n, 0);
  for (int p = 0; p < n; ++p) len[p] = nl.cols[order[p]].length();
  int breaks = 0;
  int last[2] = {-1, -1};
  for (int p = 0; p < n; ++p) {
    x[p] = p == 0 ? w.end : x[p - 1] + len[p - 1] + w.uncontacted;
    for (int r = 0; r < 2; ++r) {
      if (!present(r, p)) continue;
      int a = last[r];
      if (a < 0) {
        x[p] = std::max(x[p], w.end);
      } else {
        int facing_left = right_at(r, a), facing_right = left_at(r, p);
        breaks += facing_left != facing_right;
        x[p] = std::max(x[p], x[a] + len[a] + m.row_value(r, facing_left, facing_right));
      }
    }
    for (int r = 0; r < 2; ++r)
      if (present(r, p)) last[r] = p;
  }
  long long width = 0;
  for (int r = 0; r < 2; ++r) width = std::max(width, x[last[r]] + len[last[r]] + w.end);
  long long sites = m.sites(width);

  // check every region entry: boundary k lies left of column k
  for (int r = 0; r < 2; ++r) {
    std::string row = kRowName[r];
    const std::vector<Region>& rg = regions[r];
    if (static_cast<int>(rg.size()) != n + 1) {
      illegal.push_back("illegal: " + std::string(region_key[r]) + " has " +
                        std::to_string(rg.size()) + " entries, " + std::to_string(n) +
                        " columns need " + std::to_string(n + 1));
      continue;
    }
    std::vector<int> next(n + 1, -1);  // the first column at or right of k with a device
    for (int k = n - 1; k >= 0; --k) next[k] = present(r, k) ? k : next[k + 1];

    for (int k = 0; k <= n; ++k) {
      const Region& g = rg[k];
      std::string at = "illegal: boundary " + std::to_string(k) + " " + row + " ";
      if (k > 0 && !present(r, k - 1)) {
        if (!g.empty)
          illegal.push_back(at + "states " + g.text + " but column " + std::to_string(k - 1) +
                            " (" + nl.cols[order[k - 1]].key + ") has no " + row +
                            " device there, so the entry is -");
        continue;
      }
      if (g.empty) {
        const std::string& key = nl.cols[order[std::max(k - 1, 0)]].key;
        std::string cause = k == 0 ? "it is the row's left end"
                                   : "column " + std::to_string(k - 1) + " (" + key + ") holds " +
                                         kPrefix[r] + key;
        illegal.push_back(at + "states - but " + cause);
        continue;
      }

      // row ends
      if (k == 0 || next[k] < 0) {
        bool left_end = k == 0;
        int outer = left_end ? left_at(r, next[0]) : right_at(r, k - 1);
        if (g.word != "end" || g.net != name[outer])
          illegal.push_back("illegal: " + row + (left_end ? " left" : " right") + " end states " +
                            g.text + ", the outer net is " + name[outer] + " (" + name[outer] +
                            ":end at boundary " + std::to_string(k) + ")");
        continue;
      }

      // a region between two devices, across any empty slots
      int a = right_at(r, k - 1);
      int b = left_at(r, next[k]);
      if (g.word == "end") {
        illegal.push_back(at + "states " + g.text + " inside the row");
      } else if (g.word == "break") {
        if (a == b)
          illegal.push_back(at + "states a break " + g.net + " but both facing nets are " + name[a]);
        else if (g.left != name[a] || g.right != name[b])
          illegal.push_back(at + "states break " + g.net + " but the facing nets are " + name[a] +
                            "/" + name[b]);
      } else if (a != b) {
        illegal.push_back(at + "shares " + name[a] + " with " + name[b] + " (states " + g.text + ")");
      } else if (g.net != name[a]) {
        illegal.push_back(at + "states " + g.text + " but both facing nets are " + name[a]);
      } else if (g.word == "shared" && m.contacted[r][a]) {
        illegal.push_back(at + "states " + g.text + " but " + g.net + " must be contacted (" +
                          m.why[r][a] + ")");
      } else if (g.word == "contacted" && !m.contacted[r][a]) {
        illegal.push_back(at + "states " + g.text + " but " + g.net +
                          " stays in the row with degree 2, so the region is uncontacted (shared)");
      }
    }
  }

  // compare the stated figures
  if (st_breaks != breaks)
    mismatch.push_back("mismatch: breaks = " + std::to_string(st_breaks) + " stated, " +
                       std::to_string(breaks) + " evaluated");
  if (st_width != width)
    mismatch.push_back("mismatch: width_nm = " + std::to_string(st_width) + " stated, " +
                       std::to_string(width) + " evaluated");
  if (st_sites != sites)
    mismatch.push_back("mismatch: sites = " + std::to_string(st_sites) + " stated, " +
                       std::to_string(sites) + " evaluated");
  std::cout << "evaluate_breaks = " << breaks << "\n"
            << "evaluate_width_nm = " << width << "\n"
            << "evaluate_sites = " << sites << "\n"
            << "legal = " << (illegal.empty() ? "yes" : "no") << "\n";
  return verdict(true);
}

// ---------------------------------------------------------------------------------------

const char* kUsage =
    "usage: bruteforce --template FILE --cdl FILE [--limit N] [--exhaustive]\n"
    "       bruteforce --template FILE --cdl FILE --evaluate PLACE_TXT\n"
    "  --limit N      most configurations it searches (n! x 4 for each full column x 2 for\n"
    "                 each lone column); default 2700000000\n"
    "  --exhaustive   no mirror symmetry and no pruning: every configuration is costed\n"
    "exit status: 0 done, or the report is legal and its figures agree; 1 the report is\n"
    "illegal or its figures disagree; 2 a missing or garbled input; 3 past --limit\n";

}  // namespace

int main(int argc, char** argv) {
  std::string tmpl, cdl, place;
  unsigned long long limit = 2700000000ULL;  // fits 8 columns of any kind
  bool exhaustive = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) {
        std::cerr << "error: " << a << " needs a value\n" << kUsage;
        std::exit(2);
      }
      return argv[++i];
    };
    if (a == "--template") {
      tmpl = value();
    } else if (a == "--cdl") {
      cdl = value();
    } else if (a == "--evaluate") {
      place = value();
    } else if (a == "--limit") {
      std::string v = value();
      if (!parse_uint(v, limit)) {
        std::cerr << "error: --limit " << v << " is not a whole number\n";
        return 2;
      }
    } else if (a == "--exhaustive") {
      exhaustive = true;
    } else if (a == "-h" || a == "--help") {
      std::cout << kUsage;
      return 0;
    } else {
      std::cerr << "error: unknown argument " << a << "\n" << kUsage;
      return 2;
    }
  }
  if (tmpl.empty() || cdl.empty()) {
    std::cerr << "error: --template and --cdl are required\n" << kUsage;
    return 2;
  }
  try {
    Widths w = read_template(tmpl);
    Netlist nl = read_cdl(cdl);
    if (!place.empty()) return evaluate(nl, w, place);
    return enumerate(nl, w, limit, !exhaustive);
  } catch (const InputError& e) {
    std::cerr << "error: " << e.msg << "\n";
    return 2;
  }
}
