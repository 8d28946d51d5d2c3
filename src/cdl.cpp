#include "cdl.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <utility>

namespace beset {

namespace fs = std::filesystem;

namespace {

struct Where {
    std::string source;
    int line = 0;
};

[[noreturn]] void fail(const Where &at, const std::string &message) {
    throw CdlError(at.source + ":" + std::to_string(at.line) + ": " + message);
}

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

std::string trim(const std::string &s) {
    const auto first = s.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = s.find_last_not_of(" \t\r");
    return s.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string &s) {
    std::istringstream in(s);
    std::vector<std::string> out;
    for (std::string token; in >> token;)
        out.push_back(token);
    return out;
}

std::string read_file(const std::string &path, bool &ok) {
    std::ifstream in(path, std::ios::binary);
    ok = static_cast<bool>(in);
    if (!ok)
        return "";
    std::ostringstream text;
    text << in.rdbuf();
    ok = !in.bad();
    return text.str();
}

// number with an optional SPICE scale suffix, as mantissa * 10^exponent
struct Number {
    double mantissa = 0;
    int exponent = 0;

    double in_units_of(int unit_exponent) const { return mantissa * std::pow(10.0, exponent - unit_exponent); }
};

std::optional<Number> parse_number(const std::string &text) {
    static const std::regex pattern(R"(([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*))");
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        return std::nullopt;

    static const std::map<std::string, int> scale = {{"", 0},  {"f", -15}, {"p", -12}, {"n", -9},
                                                     {"u", -6}, {"m", -3},  {"k", 3}};
    auto it = scale.find(lower(match[2].str()));
    if (it == scale.end())
        return std::nullopt;

    Number n;
    try {
        n.mantissa = std::stod(match[1].str());
    } catch (const std::exception &) {
        return std::nullopt;
    }
    n.exponent = it->second;
    if (!std::isfinite(n.mantissa))
        return std::nullopt;
    return n;
}

struct Call {
    std::string name;
    std::vector<std::string> nets;
    std::string subckt;
};

struct Element {
    Where at;
    bool is_call = false;
    Mos mos;
    Call call;
};

struct Subckt {
    std::string name;
    Where at;
    std::vector<std::string> ports;
    std::map<std::string, char> directions;
    std::vector<Element> elements;
};

struct Card {
    Where at;
    std::string text;
};

bool is_pininfo(const std::string &line) {
    const std::string head = lower(line.substr(0, 9));
    return head == "*.pininfo" && (line.size() == 9 || std::isspace(static_cast<unsigned char>(line[9])));
}

// logical lines: comments dropped except *.PININFO, '+' lines joined to the card before them
std::vector<Card> cards_of(const std::string &text, const std::string &source) {
    std::vector<Card> cards;
    std::istringstream in(text);
    int number = 0;
    for (std::string raw; std::getline(in, raw);) {
        ++number;
        const std::string line = trim(raw);
        if (line.empty())
            continue;
        if (line[0] == '*') {
            if (is_pininfo(line))
                cards.push_back({{source, number}, line});
            continue;
        }
        if (line[0] == '+') {
            if (cards.empty())
                fail({source, number}, "continuation line without a card before it");
            cards.back().text += " " + line.substr(1);
            continue;
        }
        cards.push_back({{source, number}, line});
    }
    return cards;
}

// positional fields, then key=value parameters
struct Fields {
    std::vector<std::string> positional;
    std::vector<std::pair<std::string, std::string>> params;
};

Fields fields_of(const Card &card) {
    static const std::regex spaced_equals(R"(\s*=\s*)");
    Fields f;
    for (const std::string &token : split(std::regex_replace(card.text, spaced_equals, "="))) {
        const auto eq = token.find('=');
        if (eq == std::string::npos) {
            if (!f.params.empty())
                fail(card.at, "field '" + token + "' after the parameters");
            f.positional.push_back(token);
            continue;
        }
        const std::string key = lower(token.substr(0, eq));
        const std::string value = token.substr(eq + 1);
        if (key.empty() || value.empty() || value.find('=') != std::string::npos)
            fail(card.at, "garbled parameter '" + token + "'");
        f.params.emplace_back(key, value);
    }
    return f;
}

class Parser {
  public:
    std::map<std::string, Subckt> defs;

    void parse(const std::string &text, const std::string &source) {
        include_stack_.push_back(identity(source));

        std::optional<Subckt> open;
        for (const Card &card : cards_of(text, source)) {
            const std::string head = lower(split(card.text).front());

            if (head == "*.pininfo") {
                if (open)
                    pininfo(card, *open);
                continue;
            }
            if (head == ".subckt") {
                if (open)
                    fail(card.at, "nested .subckt inside .subckt " + open->name);
                open = subckt(card);
                continue;
            }
            if (head == ".ends") {
                if (!open)
                    fail(card.at, ".ends without .subckt");
                const auto tokens = split(card.text);
                if (tokens.size() > 2)
                    fail(card.at, "garbled .ends");
                if (tokens.size() == 2 && lower(tokens[1]) != lower(open->name))
                    fail(card.at, ".ends " + tokens[1] + " does not close .subckt " + open->name);
                defs.emplace(open->name, std::move(*open));
                open.reset();
                continue;
            }
            if (head == ".include" || head == ".inc") {
                if (open)
                    fail(card.at, ".include inside .subckt " + open->name);
                include(card, source);
                continue;
            }
            if (head == ".param")
                fail(card.at, ".param is not supported, write the values into the device lines");
            if (head == ".end")
                break;
            if (head[0] == '.')
                fail(card.at, "unknown card " + split(card.text).front());

            if (!open)
                fail(card.at, "element " + split(card.text).front() + " outside .subckt");
            if (head[0] == 'm')
                add(card, *open, mos(card));
            else if (head[0] == 'x')
                add(card, *open, call(card));
            else
                fail(card.at, "unsupported element " + split(card.text).front() + " (only M and X lines are read)");
        }
        if (open)
            fail(open->at, "no .ends for .subckt " + open->name);

        include_stack_.pop_back();
    }

  private:
    static std::string identity(const std::string &path) { return fs::weakly_canonical(fs::path(path)).string(); }

    Subckt subckt(const Card &card) {
        const Fields f = fields_of(card);
        if (!f.params.empty())
            fail(card.at, "parameters on .subckt are not supported");
        if (f.positional.size() < 2)
            fail(card.at, ".subckt without a name");

        Subckt s;
        s.name = f.positional[1];
        s.at = card.at;
        s.ports.assign(f.positional.begin() + 2, f.positional.end());
        std::set<std::string> unique(s.ports.begin(), s.ports.end());
        if (unique.size() != s.ports.size())
            fail(card.at, ".subckt " + s.name + " names a port twice");

        auto earlier = defs.find(s.name);
        if (earlier != defs.end())
            fail(card.at, "subcircuit " + s.name + " is defined twice (first at " + earlier->second.at.source + ":" +
                              std::to_string(earlier->second.at.line) + ")");
        return s;
    }

    void pininfo(const Card &card, Subckt &s) {
        const auto tokens = split(card.text);
        for (size_t i = 1; i < tokens.size(); ++i) {
            const std::string &token = tokens[i];
            const auto colon = token.rfind(':');
            if (colon == std::string::npos || colon == 0 || colon + 2 != token.size())
                fail(card.at, "garbled *.PININFO entry '" + token + "'");
            const std::string name = token.substr(0, colon);
            const char direction = static_cast<char>(std::toupper(static_cast<unsigned char>(token[colon + 1])));
            if (direction != 'I' && direction != 'O' && direction != 'B')
                fail(card.at, "*.PININFO direction of " + name + " must be I, O or B");
            if (std::find(s.ports.begin(), s.ports.end(), name) == s.ports.end())
                fail(card.at, "*.PININFO names " + name + ", which is not a port of " + s.name);
            if (!s.directions.emplace(name, direction).second)
                fail(card.at, "*.PININFO gives " + name + " twice");
        }
    }

    void include(const Card &card, const std::string &source) {
        const auto space = card.text.find_first_of(" \t");
        const std::string rest = space == std::string::npos ? "" : trim(card.text.substr(space));
        std::string file;
        if (!rest.empty() && rest[0] == '"') {
            const auto close = rest.find('"', 1);
            if (close == std::string::npos || !trim(rest.substr(close + 1)).empty())
                fail(card.at, "garbled .include");
            file = rest.substr(1, close - 1);
        } else {
            const auto tokens = split(rest);
            if (tokens.size() != 1)
                fail(card.at, "garbled .include");
            file = tokens[0];
        }
        if (file.empty())
            fail(card.at, ".include without a file");

        fs::path path(file);
        if (path.is_relative())
            path = fs::path(source).parent_path() / path;
        const std::string name = path.lexically_normal().string();
        if (std::find(include_stack_.begin(), include_stack_.end(), identity(name)) != include_stack_.end())
            fail(card.at, name + " includes itself");

        bool ok = false;
        const std::string text = read_file(name, ok);
        if (!ok)
            fail(card.at, "cannot read included file " + name);
        parse(text, name);
    }

    static Mos mos(const Card &card) {
        const Fields f = fields_of(card);
        const std::string &name = f.positional.front();
        if (f.positional.size() < 6)
            fail(card.at, "device " + name + " needs drain, gate, source, bulk and model");
        if (f.positional.size() > 6)
            fail(card.at, "device " + name + " has an extra field '" + f.positional[6] + "'");

        Mos m;
        m.name = name;
        m.drain = f.positional[1];
        m.gate = f.positional[2];
        m.source = f.positional[3];
        m.bulk = f.positional[4];
        m.model = lower(f.positional[5]);
        if (m.model == "sg13_lv_nmos")
            m.type = MosType::Nmos;
        else if (m.model == "sg13_lv_pmos")
            m.type = MosType::Pmos;
        else
            fail(card.at, "model " + f.positional[5] + " of " + name +
                              " is not supported (only sg13_lv_nmos and sg13_lv_pmos)");

        std::set<std::string> given;
        for (const auto &[key, value] : f.params) {
            if (!given.insert(key).second)
                fail(card.at, "parameter " + key + " given twice on " + name);
            const auto number = parse_number(value);
            if (!number)
                fail(card.at, "bad number '" + value + "' for " + key + " on " + name);

            if (key == "w" || key == "l") {
                const double nm = number->in_units_of(-9);
                const double whole = std::round(nm);
                if (std::fabs(nm - whole) > 1e-6)
                    fail(card.at, key + "=" + value + " on " + name + " is not a whole number of nm");
                if (whole <= 0)
                    fail(card.at, key + "=" + value + " on " + name + " must be positive");
                (key == "w" ? m.w_nm : m.l_nm) = static_cast<long long>(whole);
            } else if (key == "ng") {
                const double ng = number->in_units_of(0);
                if (ng != std::floor(ng) || ng < 1 || ng > 1000)
                    fail(card.at, "ng=" + value + " on " + name + " must be a whole number of fingers");
                m.ng = static_cast<int>(ng);
            } else if (key == "m") {
                if (number->in_units_of(0) != 1.0)
                    fail(card.at, "m=" + value + " on " + name + " is refused, only m=1 is accepted");
            } else {
                fail(card.at, "parameter " + key + " on " + name + " is not supported");
            }
        }
        if (!given.count("w") || !given.count("l"))
            fail(card.at, "device " + name + " needs w= and l=");
        return m;
    }

    static Call call(const Card &card) {
        const Fields f = fields_of(card);
        Call c;
        c.name = f.positional.front();
        for (const auto &param : f.params)
            if (param.first == "m")
                fail(card.at, "m= on subcircuit call " + c.name + " is refused (repeat the instance)");
        if (!f.params.empty())
            fail(card.at, "parameters on subcircuit call " + c.name + " are not supported");
        if (f.positional.size() < 2)
            fail(card.at, "subcircuit call " + c.name + " names no subcircuit");
        c.nets.assign(f.positional.begin() + 1, f.positional.end() - 1);
        c.subckt = f.positional.back();
        return c;
    }

    static void add(const Card &card, Subckt &s, Mos m) {
        check_unique(card, s, m.name);
        Element e;
        e.at = card.at;
        e.mos = std::move(m);
        s.elements.push_back(std::move(e));
    }

    static void add(const Card &card, Subckt &s, Call c) {
        check_unique(card, s, c.name);
        Element e;
        e.at = card.at;
        e.is_call = true;
        e.call = std::move(c);
        s.elements.push_back(std::move(e));
    }

    static void check_unique(const Card &card, const Subckt &s, const std::string &name) {
        for (const Element &e : s.elements)
            if ((e.is_call ? e.call.name : e.mos.name) == name)
                fail(card.at, "element " + name + " appears twice in " + s.name);
    }

    std::vector<std::string> include_stack_;
};

class Flattener {
  public:
    explicit Flattener(const std::map<std::string, Subckt> &defs) : defs_(defs) {}

    Circuit run(const Subckt &top) {
        Circuit c;
        c.name = top.name;
        std::map<std::string, std::string> ports;
        for (const std::string &port : top.ports) {
            auto direction = top.directions.find(port);
            if (direction == top.directions.end())
                fail(top.at, "port " + port + " of " + top.name + " has no *.PININFO direction");
            c.ports.push_back({port, direction->second});
            ports[port] = port;
            origin_[port] = std::string(1, '\0') + port;
            check_case(top.at, port);
        }
        expand(top, "", ports, c);
        return c;
    }

  private:
    void expand(const Subckt &def, const std::string &prefix, const std::map<std::string, std::string> &ports,
                Circuit &out) {
        stack_.push_back(def.name);
        const bool top = stack_.size() == 1;

        for (const Element &e : def.elements) {
            if (!e.is_call) {
                Mos m = e.mos;
                if (!top) {
                    const std::string inner = prefix.substr(call_.size() + 1);
                    m.call = call_;
                    m.call_subckt = call_subckt_;
                    m.inner_name = inner.empty() ? m.name : "M" + inner + m.name;
                }
                m.name = prefix.empty() ? m.name : "M" + prefix + m.name;
                if (!devices_.insert(m.name).second)
                    fail(e.at, "flat device name " + m.name + " clashes with another device");
                for (std::string *net : {&m.drain, &m.gate, &m.source, &m.bulk})
                    *net = flat_net(e.at, prefix, ports, *net);
                out.devices.push_back(std::move(m));
                continue;
            }

            const Subckt &child = defs_.at(e.call.subckt);
            if (std::find(stack_.begin(), stack_.end(), child.name) != stack_.end())
                fail(e.at, "call " + e.call.name + " of " + child.name + " is recursive");

            std::map<std::string, std::string> child_ports;
            for (size_t i = 0; i < child.ports.size(); ++i)
                child_ports[child.ports[i]] = flat_net(e.at, prefix, ports, e.call.nets[i]);

            if (top) {
                CallInfo call;
                call.name = e.call.name;
                call.subckt = child.name;
                for (const std::string &port : child.ports) {
                    auto direction = child.directions.find(port);
                    call.nets.push_back(child_ports.at(port));
                    call.ports.push_back({port, direction == child.directions.end() ? '?' : direction->second});
                }
                out.calls.push_back(std::move(call));
                call_ = e.call.name;
                call_subckt_ = child.name;
            }
            expand(child, prefix + e.call.name + "_", child_ports, out);
        }
        stack_.pop_back();
    }

    std::string flat_net(const Where &at, const std::string &prefix, const std::map<std::string, std::string> &ports,
                         const std::string &net) {
        auto port = ports.find(net);
        if (port != ports.end())
            return port->second;
        const std::string flat = prefix + net;
        const std::string origin = prefix + '\0' + net;
        auto [it, inserted] = origin_.emplace(flat, origin);
        if (!inserted && it->second != origin)
            fail(at, "flat net name " + flat + " clashes with another net of that name");
        if (inserted)
            check_case(at, flat);
        return flat;
    }

    // SPICE readers fold case, so two spellings of one name would join in LVS but not here
    void check_case(const Where &at, const std::string &flat) {
        auto [it, inserted] = spelling_.emplace(lower(flat), flat);
        if (!inserted && it->second != flat)
            fail(at, "net " + flat + " differs from net " + it->second + " only in case");
    }

    const std::map<std::string, Subckt> &defs_;
    std::vector<std::string> stack_;
    std::string call_, call_subckt_;  // the top-level call being expanded
    std::set<std::string> devices_;
    std::map<std::string, std::string> origin_;  // flat net -> scope and local name
    std::map<std::string, std::string> spelling_;  // lower case -> flat net
};

// every call of every subcircuit, used by the top or not, must fit its target
void check_calls(const std::map<std::string, Subckt> &defs) {
    for (const auto &[name, def] : defs)
        for (const Element &e : def.elements) {
            if (!e.is_call)
                continue;
            auto target = defs.find(e.call.subckt);
            if (target == defs.end())
                fail(e.at, "call " + e.call.name + " to undefined subcircuit " + e.call.subckt);
            if (target->second.ports.size() != e.call.nets.size())
                fail(e.at, "call " + e.call.name + " passes " + std::to_string(e.call.nets.size()) + " nets to " +
                               target->second.name + ", which has " + std::to_string(target->second.ports.size()) +
                               " ports");
        }
}

std::string um_text(long long nm) {
    std::string text = std::to_string(nm / 1000);
    const long long fraction = nm % 1000;
    if (fraction) {
        std::string digits = std::to_string(1000 + fraction).substr(1);
        digits.erase(digits.find_last_not_of('0') + 1);
        text += "." + digits;
    }
    return text;
}

bool is_name(const std::string &s) {
    return !s.empty() && std::none_of(s.begin(), s.end(), [](unsigned char c) {
        return std::isspace(c) || c == '=' || !std::isprint(c);
    });
}

}  // namespace

std::vector<std::string> Circuit::nets() const {
    std::vector<std::string> out;
    std::set<std::string> seen;
    for (const PortInfo &p : ports)
        if (seen.insert(p.name).second)
            out.push_back(p.name);
    for (const Mos &m : devices)
        for (const std::string *net : {&m.drain, &m.gate, &m.source, &m.bulk})
            if (seen.insert(*net).second)
                out.push_back(*net);
    return out;
}

Circuit read_cdl(const std::string &path, const std::string &top) {
    bool ok = false;
    const std::string text = read_file(path, ok);
    if (!ok)
        throw CdlError("cannot read circuit file " + path);
    return read_cdl_text(text, path, top);
}

Circuit read_cdl_text(const std::string &text, const std::string &source, const std::string &top) {
    Parser parser;
    parser.parse(text, source);
    check_calls(parser.defs);

    auto it = parser.defs.find(top);
    if (it == parser.defs.end())
        throw CdlError(source + ": no .subckt " + top);
    return Flattener(parser.defs).run(it->second);
}

std::string write_cdl(const Circuit &c, const std::string &header) {
    if (header.find('\n') != std::string::npos)
        throw CdlError("the CDL header of " + c.name + " must be one line");
    if (!is_name(c.name))
        throw CdlError("cannot write a circuit without a proper name");

    std::ostringstream out;
    out << "* " << header << "\n";
    out << ".SUBCKT " << c.name;
    for (const PortInfo &p : c.ports)
        out << " " << p.name;
    out << "\n*.PININFO";
    for (const PortInfo &p : c.ports) {
        if (!is_name(p.name) || (p.direction != 'I' && p.direction != 'O' && p.direction != 'B'))
            throw CdlError("port '" + p.name + "' of " + c.name + " has no proper name or direction");
        out << " " << p.name << ":" << p.direction;
    }
    out << "\n";

    for (const Mos &m : c.devices) {
        for (const std::string *field : {&m.name, &m.drain, &m.gate, &m.source, &m.bulk, &m.model})
            if (!is_name(*field))
                throw CdlError("device '" + m.name + "' of " + c.name + " has an empty or garbled field");
        if (std::tolower(static_cast<unsigned char>(m.name[0])) != 'm')
            throw CdlError("device " + m.name + " of " + c.name + " must be named M...");
        if (m.w_nm <= 0 || m.l_nm <= 0 || m.ng < 1)
            throw CdlError("device " + m.name + " of " + c.name + " has no proper size");
        out << m.name << " " << m.drain << " " << m.gate << " " << m.source << " " << m.bulk << " " << m.model
            << " w=" << um_text(m.w_nm) << "u l=" << um_text(m.l_nm) << "u ng=" << m.ng << "\n";
    }
    out << ".ENDS\n";
    return out.str();
}

}  // namespace beset
