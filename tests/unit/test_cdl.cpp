#include <gtest/gtest.h>

#include "cdl.h"
#include "expect_error.h"

using beset::CallInfo;
using beset::CdlError;
using beset::Circuit;
using beset::Mos;
using beset::MosType;
using beset::read_cdl;
using beset::read_cdl_text;
using beset::write_cdl;

namespace {

std::string cases() { return source_dir() + "/tests/cases/cdl"; }

const Mos &device(const Circuit &c, const std::string &name) {
    for (const Mos &m : c.devices)
        if (m.name == name)
            return m;
    throw std::runtime_error("no device " + name);
}

std::string wrap(const std::string &body) {
    return ".subckt cell A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n" + body + ".ends\n";
}

std::string error_for(const std::string &text, const std::string &top = "cell") {
    return error_of<CdlError>([&] { read_cdl_text(text, "deck.sp", top); });
}

void same_circuit(const Circuit &a, const Circuit &b) {
    EXPECT_EQ(a.name, b.name);
    ASSERT_EQ(a.ports.size(), b.ports.size());
    for (size_t i = 0; i < a.ports.size(); ++i) {
        EXPECT_EQ(a.ports[i].name, b.ports[i].name);
        EXPECT_EQ(a.ports[i].direction, b.ports[i].direction);
    }
    ASSERT_EQ(a.devices.size(), b.devices.size());
    for (size_t i = 0; i < a.devices.size(); ++i) {
        const Mos &x = a.devices[i], &y = b.devices[i];
        EXPECT_EQ(x.name, y.name);
        EXPECT_EQ(x.drain, y.drain);
        EXPECT_EQ(x.gate, y.gate);
        EXPECT_EQ(x.source, y.source);
        EXPECT_EQ(x.bulk, y.bulk);
        EXPECT_EQ(x.type, y.type);
        EXPECT_EQ(x.model, y.model);
        EXPECT_EQ(x.w_nm, y.w_nm);
        EXPECT_EQ(x.l_nm, y.l_nm);
        EXPECT_EQ(x.ng, y.ng);
    }
}

}  // namespace

TEST(Cdl, FlattensTwoLevels) {
    const Circuit c = read_cdl(cases() + "/two_level.sp", "top");
    EXPECT_EQ(c.name, "top");
    ASSERT_EQ(c.ports.size(), 5u);
    EXPECT_EQ(c.ports[2].name, "Y");
    EXPECT_EQ(c.ports[2].direction, 'O');
    EXPECT_EQ(c.ports[3].direction, 'B');

    ASSERT_EQ(c.devices.size(), 6u);
    const char *order[] = {"MX2_X1_MP0", "MX2_X1_MP1", "MX2_X1_MN0", "MX2_X1_MN1", "MX2_MP0", "MX2_MN0"};
    for (size_t i = 0; i < 6; ++i)
        EXPECT_EQ(c.devices[i].name, order[i]);

    const Mos &stack_top = device(c, "MX2_X1_MN0");
    EXPECT_EQ(stack_top.drain, "X2_n1");
    EXPECT_EQ(stack_top.gate, "A");
    EXPECT_EQ(stack_top.source, "X2_X1_n1");
    EXPECT_EQ(stack_top.bulk, "VSS");
    EXPECT_EQ(stack_top.type, MosType::Nmos);

    const Mos &output = device(c, "MX2_MP0");
    EXPECT_EQ(output.drain, "Y");
    EXPECT_EQ(output.gate, "X2_n1");
    EXPECT_EQ(output.type, MosType::Pmos);
    EXPECT_EQ(output.model, "sg13_lv_pmos");
    EXPECT_EQ(output.w_nm, 1120);
    EXPECT_EQ(output.l_nm, 130);

    const Mos &written_in_nm = device(c, "MX2_MN0");
    EXPECT_EQ(written_in_nm.w_nm, 740);
    EXPECT_EQ(written_in_nm.l_nm, 130);

    const std::vector<std::string> nets = {"A", "B", "Y", "VDD", "VSS", "X2_n1", "X2_X1_n1"};
    EXPECT_EQ(c.nets(), nets);
}

TEST(Cdl, KeepsTheTopLevelCalls) {
    const Circuit c = read_cdl(cases() + "/two_level.sp", "top");
    ASSERT_EQ(c.calls.size(), 1u);
    const CallInfo &call = c.calls[0];
    EXPECT_EQ(call.name, "X2");
    EXPECT_EQ(call.subckt, "and2");
    const std::vector<std::string> nets = {"A", "B", "Y", "VDD", "VSS"};
    EXPECT_EQ(call.nets, nets);
    ASSERT_EQ(call.ports.size(), 5u);
    std::string directions;
    for (const auto &port : call.ports) directions += port.direction;
    EXPECT_EQ(directions, "IIOBB");
    EXPECT_EQ(call.ports[2].name, "Y");

    // the name inside the call is the flat name the device would have with and2 as the top cell
    for (const Mos &m : c.devices) {
        EXPECT_EQ(m.call, "X2") << m.name;
        EXPECT_EQ(m.call_subckt, "and2") << m.name;
    }
    EXPECT_EQ(device(c, "MX2_X1_MN1").inner_name, "MX1_MN1");
    EXPECT_EQ(device(c, "MX2_MP0").inner_name, "MP0");
}

TEST(Cdl, CallsOfTheTopCellOnly) {
    const std::string text = ".include two_level_lib.sp\n.subckt top A B Y Z VDD VSS\n"
                             "*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B\n"
                             "MP9 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
                             "X0 A B n Y VDD VSS lone\nX1 A B Z VDD VSS nand2\n.ends\n"
                             ".subckt lone A B n Y VDD VSS\nX5 A B Y VDD VSS nand2\n.ends\n";
    const Circuit c = read_cdl_text(text, cases() + "/inline.sp", "top");
    ASSERT_EQ(c.calls.size(), 2u);
    EXPECT_EQ(c.calls[0].name, "X0");
    EXPECT_EQ(c.calls[1].name, "X1");

    // a port of the inner net and one without *.PININFO
    const std::vector<std::string> nets = {"A", "B", "n", "Y", "VDD", "VSS"};
    EXPECT_EQ(c.calls[0].nets, nets);
    for (const auto &port : c.calls[0].ports) EXPECT_EQ(port.direction, '?') << port.name;

    const Mos &top = device(c, "MP9");
    EXPECT_EQ(top.call, "");
    EXPECT_EQ(top.call_subckt, "");
    EXPECT_EQ(top.inner_name, "");
    EXPECT_EQ(device(c, "MX0_X5_MN0").call_subckt, "lone");
    EXPECT_EQ(device(c, "MX0_X5_MN0").inner_name, "MX5_MN0");
    EXPECT_EQ(device(c, "MX1_MN0").inner_name, "MN0");
}

TEST(Cdl, IncludeWithoutQuotesIsRelativeToTheSource) {
    const std::string text = ".include two_level_lib.sp\n.subckt top A B Y VDD VSS\n"
                             "*.PININFO A:I B:I Y:O VDD:B VSS:B\nX0 A B Y VDD VSS nand2\n.ends\n";
    const Circuit c = read_cdl_text(text, cases() + "/inline.sp", "top");
    ASSERT_EQ(c.devices.size(), 4u);
    EXPECT_EQ(c.devices[2].source, "X0_n1");
}

TEST(Cdl, IncludeErrorsNameTheFile) {
    std::string message = error_for(".include \"nofile.sp\"\n");
    EXPECT_NE(message.find("deck.sp:1: cannot read included file nofile.sp"), std::string::npos) << message;

    message = error_of<CdlError>([] { read_cdl(cases() + "/self_include.sp", "cell"); });
    EXPECT_NE(message.find("self_include.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("includes itself"), std::string::npos) << message;

    message = error_for(".subckt cell A\n*.PININFO A:I\n.include \"x.sp\"\n.ends\n");
    EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << message;
}

TEST(Cdl, MissingFileAndTopAreNamed) {
    std::string message = error_of<CdlError>([] { read_cdl(cases() + "/none.sp", "cell"); });
    EXPECT_NE(message.find(cases() + "/none.sp"), std::string::npos) << message;

    message = error_for(wrap(""), "other");
    EXPECT_NE(message.find("no .subckt other"), std::string::npos) << message;
}

TEST(Cdl, PininfoGivesDirections) {
    const Circuit c = read_cdl_text(".SUBCKT cell A B Y VDD VSS\n*.pininfo A:I B:i\n*.PININFO Y:O VDD:B VSS:B\n.ENDS\n",
                                    "deck.sp", "cell");
    ASSERT_EQ(c.ports.size(), 5u);
    EXPECT_EQ(c.ports[0].direction, 'I');
    EXPECT_EQ(c.ports[1].direction, 'I');
    EXPECT_EQ(c.ports[2].direction, 'O');
    EXPECT_EQ(c.ports[4].direction, 'B');
}

TEST(Cdl, PininfoErrors) {
    std::string message = error_for(".subckt cell A Y\n*.PININFO A:I\n.ends\n");
    EXPECT_NE(message.find("deck.sp:1: port Y of cell has no *.PININFO direction"), std::string::npos) << message;

    message = error_for(".subckt cell A\n*.PININFO A:I Q:O\n.ends\n");
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("Q"), std::string::npos) << message;

    for (const char *line : {"*.PININFO A:X", "*.PININFO A", "*.PININFO A:II", "*.PININFO A:I A:O"})
        EXPECT_NE(error_for(std::string(".subckt cell A\n") + line + "\n.ends\n").find("deck.sp:2:"),
                  std::string::npos)
            << line;
}

TEST(Cdl, GarbledLineGivesItsNumber) {
    const std::string text = "* cell\n\n" + wrap("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMN1 Y A VSS\n");
    EXPECT_EQ(error_for(text), "deck.sp:6: device MN1 needs drain, gate, source, bulk and model");
}

TEST(Cdl, ContinuedCardReportsItsFirstLine) {
    const std::string text = wrap("MN0 Y A VSS VSS sg13_lv_nmos\n* comment between\n+ w=0.74u l=0.13q\n");
    const std::string message = error_for(text);
    EXPECT_NE(message.find("deck.sp:3: bad number '0.13q'"), std::string::npos) << message;

    const Circuit c = read_cdl_text(wrap("MN0 Y A VSS VSS sg13_lv_nmos\n* comment between\n+ w = 0.74u l= 0.13u\n"),
                                    "deck.sp", "cell");
    EXPECT_EQ(c.devices.at(0).w_nm, 740);
    EXPECT_EQ(error_for("+ w=1u\n"), "deck.sp:1: continuation line without a card before it");
}

TEST(Cdl, NumbersAndSuffixes) {
    const std::pair<std::string, long long> widths[] = {
        {"1.12u", 1120}, {"740n", 740},       {"0.74U", 740},   {"130.00n", 130}, {"1.12e-6", 1120},
        {"0.00074m", 740}, {"740000p", 740}, {"740000000f", 740}, {".5u", 500}, {"1e-9", 1}};
    for (const auto &[text, nm] : widths) {
        const std::string line = "MN0 Y A VSS VSS sg13_lv_nmos l=0.13u w=" + text + "\n";
        const Circuit c = read_cdl_text(wrap(line), "deck.sp", "cell");
        EXPECT_EQ(c.devices.at(0).w_nm, nm) << text;
        EXPECT_EQ(c.devices.at(0).ng, 1) << text;
    }
    for (const char *text : {"1.12um", "1.12x", "u", "1.1.2u", "0x10", "1.12 u", "inf", "1meg"}) {
        const std::string line = std::string("MN0 Y A VSS VSS sg13_lv_nmos l=0.13u w=") + text + "\n";
        const std::string message = error_for(wrap(line));
        EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << text << ": " << message;
    }
}

TEST(Cdl, SizesMustBeWholeAndPositive) {
    for (const char *size : {"w=0.7405u", "w=0", "w=-0.74u", "ng=0", "ng=1.5", "l=0.1305u"}) {
        const std::string text = wrap(std::string("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ") + size + "\n");
        const std::string message = error_for(text);
        EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << size << ": " << message;
    }
    EXPECT_NE(error_for(wrap("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u\n")).find("needs w= and l="), std::string::npos);
    EXPECT_NE(error_for(wrap("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u w=1u\n")).find("twice"),
              std::string::npos);
    EXPECT_NE(error_for(wrap("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=1p\n")).find("as"),
              std::string::npos);
    EXPECT_NE(error_for(wrap("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u 0.13u\n")).find("deck.sp:3:"),
              std::string::npos);
    EXPECT_NE(error_for(wrap("MN0 Y A VSS VSS sg13_lv_nmos extra w=0.74u l=0.13u\n")).find("extra"),
              std::string::npos);

    const Circuit c = read_cdl_text(wrap("MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2\n"), "deck.sp", "cell");
    EXPECT_EQ(c.devices.at(0).w_nm, 1480);
    EXPECT_EQ(c.devices.at(0).ng, 2);
}

TEST(Cdl, MultiplierOnDevice) {
    const Circuit c = read_cdl_text(wrap("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"), "deck.sp", "cell");
    EXPECT_EQ(c.devices.size(), 1u);

    for (const char *m : {"m=2", "m=0", "m=1.5", "m=1m"}) {
        const std::string line = std::string("MN0 Y A VSS VSS sg13_lv_nmos ") + m + " w=0.74u l=0.13u\n";
        const std::string message = error_for(wrap(line));
        EXPECT_NE(message.find("deck.sp:3: " + std::string(m) + " on MN0 is refused"), std::string::npos) << message;
    }
}

TEST(Cdl, MultiplierOnCallIsRefused) {
    const std::string inv = ".subckt inv A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                            "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n";
    for (const char *m : {"m=1", "m=2", "M = 2"}) {
        const std::string message = error_for(inv + wrap(std::string("X1 A Y VDD VSS inv ") + m + "\n"));
        EXPECT_EQ(message, "deck.sp:7: m= on subcircuit call X1 is refused (repeat the instance)") << m;
    }
    EXPECT_NE(error_for(inv + wrap("X1 A Y VDD VSS inv w=1u\n")).find("deck.sp:7: parameters on subcircuit call X1"),
              std::string::npos);
}

TEST(Cdl, UnknownModelIsRefused) {
    const std::string message = error_for(wrap("MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u\n"));
    EXPECT_NE(message.find("deck.sp:3: model sg13_hv_nmos"), std::string::npos) << message;

    const Circuit c = read_cdl_text(wrap("MN0 Y A VSS VSS SG13_LV_NMOS w=0.74u l=0.13u\n"), "deck.sp", "cell");
    EXPECT_EQ(c.devices.at(0).model, "sg13_lv_nmos");
}

TEST(Cdl, CardErrors) {
    const std::string inv = ".subckt inv A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                            "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n";
    const std::pair<std::string, std::string> cases[] = {
        {wrap(".model nch nmos\n"), "deck.sp:3: unknown card .model"},
        {".param w=1u\n" + wrap(""), "deck.sp:1: .param is not supported"},
        {".ends\n", "deck.sp:1: .ends without .subckt"},
        {wrap("X1 A Y VDD VSS buf\n"), "deck.sp:3: call X1 to undefined subcircuit buf"},
        {inv + wrap("X1 A Y VDD inv\n"), "deck.sp:7: call X1 passes 3 nets to inv, which has 4 ports"},
        {wrap("R1 A Y 1k\n"), "deck.sp:3: unsupported element R1"},
        {"MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "deck.sp:1: element MN0 outside .subckt"},
        {".subckt cell A\n*.PININFO A:I\n", "deck.sp:1: no .ends for .subckt cell"},
        {".subckt cell A\n.subckt inner B\n", "deck.sp:2: nested .subckt"},
        {".subckt cell A\n*.PININFO A:I\n.ends other\n", "deck.sp:3: .ends other does not close .subckt cell"},
        {inv + inv, "deck.sp:5: subcircuit inv is defined twice (first at deck.sp:1)"},
        {wrap("X1\n"), "deck.sp:3: subcircuit call X1 names no subcircuit"},
        {".subckt cell A A\n", "deck.sp:1: .subckt cell names a port twice"},
        {".subckt cell A w=1\n", "deck.sp:1: parameters on .subckt"},
        {wrap("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"),
         "deck.sp:4: element MN0 appears twice"},
    };
    for (const auto &[text, expected] : cases) {
        const std::string message = error_for(text);
        EXPECT_EQ(message.rfind(expected, 0), 0u) << "got: " << message << "\nexpected: " << expected;
    }
    EXPECT_EQ(error_for(".subckt loop A\n*.PININFO A:I\nX0 A loop\n.ends\n", "loop"),
              "deck.sp:3: call X0 of loop is recursive");
    EXPECT_EQ(error_for(inv + ".subckt unused A\n*.PININFO A:I\nX0 A nothing\n.ends\n" + wrap(""), "cell"),
              "deck.sp:7: call X0 to undefined subcircuit nothing");
}

TEST(Cdl, FlatNameClashIsRefused) {
    const std::string inv2 = ".subckt inv2 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                             "MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                             "MN0 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n";
    const std::string message =
        error_for(inv2 + wrap("X1 A Y VDD VSS inv2\nMN9 X1_n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"));
    EXPECT_NE(message.find("X1_n1"), std::string::npos) << message;

    const std::string device_clash =
        error_for(inv2 + wrap("X1 A Y VDD VSS inv2\nMX1_MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"));
    EXPECT_NE(device_clash.find("MX1_MN0"), std::string::npos) << device_clash;
}

TEST(Cdl, NetsDifferingOnlyInCaseAreRefused) {
    std::string message = error_for(wrap("MN0 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"));
    EXPECT_EQ(message, "deck.sp:3: net y differs from net Y only in case");
    message = error_for(".subckt cell A a\n*.PININFO A:I a:I\n.ends\n");
    EXPECT_EQ(message, "deck.sp:1: net a differs from net A only in case");
}

TEST(Cdl, EndStopsReading) {
    const Circuit c = read_cdl_text(wrap("") + ".end\nthis is not read\n", "deck.sp", "cell");
    EXPECT_EQ(c.devices.size(), 0u);
}

TEST(Cdl, WritesTheKitStyle) {
    Circuit c;
    c.name = "cell";
    c.ports = {{"A", 'I'}, {"Y", 'O'}, {"VDD", 'B'}, {"VSS", 'B'}};
    Mos n;
    n.name = "MN0";
    n.drain = "Y";
    n.gate = "A";
    n.source = "VSS";
    n.bulk = "VSS";
    n.model = "sg13_lv_nmos";
    n.w_nm = 740;
    n.l_nm = 130;
    Mos p = n;
    p.name = "MP0";
    p.source = p.bulk = "VDD";
    p.type = MosType::Pmos;
    p.model = "sg13_lv_pmos";
    p.w_nm = 2000;
    p.ng = 2;
    Mos odd = n;
    odd.name = "MN1";
    odd.w_nm = 1005;
    c.devices = {n, p, odd};

    EXPECT_EQ(write_cdl(c, "generated by beset from cells/cell.sp; do not edit"),
              "* generated by beset from cells/cell.sp; do not edit\n"
              ".SUBCKT cell A Y VDD VSS\n"
              "*.PININFO A:I Y:O VDD:B VSS:B\n"
              "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
              "MP0 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2\n"
              "MN1 Y A VSS VSS sg13_lv_nmos w=1.005u l=0.13u ng=1\n"
              ".ENDS\n");
    EXPECT_EQ(write_cdl(c).rfind("* generated by beset", 0), 0u);

    same_circuit(read_cdl_text(write_cdl(c), "written.cdl", "cell"), c);
}

TEST(Cdl, WriterRefusesBrokenCircuits) {
    Circuit c;
    c.name = "cell";
    c.ports = {{"A", 'X'}};
    error_of<CdlError>([&] { write_cdl(c); });
    c.ports = {{"A", 'I'}};
    error_of<CdlError>([&] { write_cdl(c, "two\nlines"); });
    Mos m;
    m.name = "X1_MN0";
    m.drain = m.gate = m.source = m.bulk = "A";
    m.model = "sg13_lv_nmos";
    m.w_nm = 740;
    m.l_nm = 130;
    c.devices = {m};
    error_of<CdlError>([&] { write_cdl(c); });
    c.devices[0].name = "MN0";
    c.devices[0].w_nm = 0;
    error_of<CdlError>([&] { write_cdl(c); });
}

TEST(Cdl, RoundTripOfAFlattenedCell) {
    const Circuit flat = read_cdl(cases() + "/two_level.sp", "top");
    const Circuit again = read_cdl_text(write_cdl(flat), "written.cdl", "top");
    same_circuit(again, flat);
    EXPECT_EQ(write_cdl(again), write_cdl(flat));
}

TEST(Cdl, ReadsTheCellDescriptions) {
    for (const char *cell : {"beset_guard2_1", "beset_tgf_inv_1"}) {
        const Circuit c = read_cdl(source_dir() + "/cells/" + cell + ".sp", cell);
        EXPECT_FALSE(c.devices.empty()) << cell;
        same_circuit(read_cdl_text(write_cdl(c), "written.cdl", cell), c);
    }
}
