#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "gds.h"

using namespace beset;

namespace {

struct Record {
    int type = 0;  // record and data type, e.g. 0x0D02 for LAYER
    std::vector<unsigned char> body;

    int int2(size_t i) const { return static_cast<std::int16_t>(body.at(2 * i) << 8 | body.at(2 * i + 1)); }
    long int4(size_t i) const {
        std::uint32_t v = 0;
        for (size_t b = 0; b < 4; ++b)
            v = v << 8 | body.at(4 * i + b);
        return static_cast<std::int32_t>(v);
    }
    std::string text() const {
        std::string s(body.begin(), body.end());
        return s.substr(0, s.find('\0'));
    }
};

std::vector<Record> records_of(const std::vector<unsigned char> &bytes) {
    std::vector<Record> out;
    size_t at = 0;
    while (at < bytes.size()) {
        EXPECT_LE(at + 4, bytes.size());
        const size_t length = static_cast<size_t>(bytes[at] << 8 | bytes[at + 1]);
        EXPECT_GE(length, 4u);
        EXPECT_EQ(length % 2, 0u);
        EXPECT_LE(at + length, bytes.size());
        if (length < 4 || at + length > bytes.size())
            break;
        Record r;
        r.type = bytes[at + 2] << 8 | bytes[at + 3];
        r.body.assign(bytes.begin() + static_cast<long>(at) + 4, bytes.begin() + static_cast<long>(at + length));
        out.push_back(r);
        at += length;
    }
    return out;
}

double real8_value(const unsigned char *b) {
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i)
        mantissa = mantissa << 8 | b[i];
    const double v = std::ldexp(static_cast<double>(mantissa), -56) * std::pow(16.0, (b[0] & 0x7F) - 64);
    return b[0] & 0x80 ? -v : v;
}

Template tmpl() { return Template::load(source_dir() + "/tech/template.toml"); }

CellGeometry small_cell() {
    CellGeometry c;
    c.name = "beset_test_1";
    c.width = 960;
    c.height = 3780;
    c.shapes = {{"Metal1", "drawing", {0, -220, 960, 220}, "VSS"},
                {"Metal1", "pin", {100, 800, 300, 1200}, "A"},
                {"prBoundary", "boundary", {0, 0, 960, 3780}, ""},
                {"Activ", "drawing", {-5, 590, 740, 1330}, ""}};
    c.labels = {{"Metal1", 200, 1000, "A"}, {"Metal1", 480, 0, "VSS"}};
    return c;
}

std::string pdk_root() {
    const char *root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

}  // namespace

TEST(Gds, StartsWithTheHeader) {
    const auto bytes = gds_bytes(small_cell(), tmpl());
    const std::vector<unsigned char> header = {0x00, 0x06, 0x00, 0x02, 0x02, 0x58};
    ASSERT_GE(bytes.size(), header.size());
    EXPECT_TRUE(std::equal(header.begin(), header.end(), bytes.begin()));
}

TEST(Gds, SameCellSameBytes) {
    EXPECT_EQ(gds_bytes(small_cell(), tmpl()), gds_bytes(small_cell(), tmpl()));
}

TEST(Gds, UnitsAreTheKitsBytes) {
    const auto records = records_of(gds_bytes(small_cell(), tmpl()));
    ASSERT_GE(records.size(), 4u);
    ASSERT_EQ(records[3].type, 0x0305);
    // 1e-3 ends in F0, not the EF of a truncated decimal: it is the exact value of the double, as the kit's
    // own GDS and KLayout write it
    const std::vector<unsigned char> units = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
                                              0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54};
    EXPECT_EQ(records[3].body, units);
    EXPECT_EQ(real8_value(records[3].body.data()), 1e-3);
    EXPECT_EQ(real8_value(records[3].body.data() + 8), 1e-9);

    const std::string kit_gds = pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";
    std::ifstream in(kit_gds, std::ios::binary);
    ASSERT_TRUE(in) << kit_gds;
    bool found = false;
    for (int n = 0; n < 8 && in && !found; ++n) {
        unsigned char head[4] = {};
        in.read(reinterpret_cast<char *>(head), 4);
        const size_t length = static_cast<size_t>(head[0] << 8 | head[1]);
        ASSERT_TRUE(in && length >= 4) << kit_gds;
        std::vector<unsigned char> body(length - 4);
        in.read(reinterpret_cast<char *>(body.data()), static_cast<std::streamsize>(body.size()));
        if ((head[2] << 8 | head[3]) == 0x0305) {
            EXPECT_EQ(body, units);
            found = true;
        }
    }
    EXPECT_TRUE(found) << "no UNITS record in the head of " << kit_gds;
}

TEST(Gds, Real8) {
    using Bytes = std::array<unsigned char, 8>;
    EXPECT_EQ(gds_real8(0.0), (Bytes{0, 0, 0, 0, 0, 0, 0, 0}));
    EXPECT_EQ(gds_real8(1.0), (Bytes{0x41, 0x10, 0, 0, 0, 0, 0, 0}));
    EXPECT_EQ(gds_real8(-1.0), (Bytes{0xC1, 0x10, 0, 0, 0, 0, 0, 0}));
    EXPECT_EQ(gds_real8(0.5), (Bytes{0x40, 0x80, 0, 0, 0, 0, 0, 0}));
    EXPECT_EQ(gds_real8(16.0), (Bytes{0x42, 0x10, 0, 0, 0, 0, 0, 0}));
    EXPECT_EQ(gds_real8(15.0), (Bytes{0x41, 0xF0, 0, 0, 0, 0, 0, 0}));
    for (double v : {1e-3, 1e-9, 0.0625, 0.0624, 3.14159, -2.5e-7, 1e10}) {
        const auto b = gds_real8(v);
        EXPECT_EQ(real8_value(b.data()), v) << v;
        EXPECT_NE(b[1] & 0xF0, 0) << "mantissa of " << v << " is not normalised";
    }
    error_of<std::runtime_error>([] { gds_real8(std::nan("")); });
    error_of<std::runtime_error>([] { gds_real8(1e300); });
}

TEST(Gds, RecordsInOrder) {
    const auto records = records_of(gds_bytes(small_cell(), tmpl()));
    std::vector<int> types;
    for (const Record &r : records)
        types.push_back(r.type);
    const std::vector<int> boundary = {0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100};
    const std::vector<int> text = {0x0C00, 0x0D02, 0x1602, 0x1701, 0x1003, 0x1906, 0x1100};
    std::vector<int> expected = {0x0002, 0x0102, 0x0206, 0x0305, 0x0502, 0x0606};
    for (int i = 0; i < 4; ++i)
        expected.insert(expected.end(), boundary.begin(), boundary.end());
    for (int i = 0; i < 2; ++i)
        expected.insert(expected.end(), text.begin(), text.end());
    expected.push_back(0x0700);
    expected.push_back(0x0400);
    ASSERT_EQ(types, expected);

    EXPECT_EQ(records[1].body, std::vector<unsigned char>(24, 0));
    EXPECT_EQ(records[2].text(), "BESET");
    EXPECT_EQ(records[2].body.size(), 6u);
    EXPECT_EQ(records[5].text(), "beset_test_1");

    // first box: VSS rail on Metal1 drawing
    EXPECT_EQ(records[7].int2(0), 8);
    EXPECT_EQ(records[8].int2(0), 0);
    const long rail[] = {0, -220, 960, -220, 960, 220, 0, 220, 0, -220};
    ASSERT_EQ(records[9].body.size(), 40u);
    for (size_t i = 0; i < 10; ++i)
        EXPECT_EQ(records[9].int4(i), rail[i]) << i;

    // pin box on Metal1 pin, boundary on its drawing number, Activ in the order given
    EXPECT_EQ(records[13].int2(0), 2);
    EXPECT_EQ(records[17].int2(0), 189);
    EXPECT_EQ(records[18].int2(0), 4);
    EXPECT_EQ(records[22].int2(0), 1);
    EXPECT_EQ(records[24].int4(0), -5);

    // label A, then VSS with its string padded to even length
    EXPECT_EQ(records[27].int2(0), 8);
    EXPECT_EQ(records[28].int2(0), 25);
    EXPECT_EQ(records[29].int2(0), 0x0005);
    EXPECT_EQ(records[30].int4(0), 200);
    EXPECT_EQ(records[30].int4(1), 1000);
    EXPECT_EQ(records[31].text(), "A");
    EXPECT_EQ(records[31].body.size(), 2u);
    EXPECT_EQ(records[38].text(), "VSS");
    EXPECT_EQ(records[38].body.size(), 4u);
}

TEST(Gds, RefusesWhatItCannotWrite) {
    const Template t = tmpl();
    CellGeometry c = small_cell();
    c.shapes.push_back({"Activ", "pin", {0, 0, 10, 10}, "A"});
    error_of<std::runtime_error>([&] { gds_bytes(c, t); });

    c = small_cell();
    c.shapes.push_back({"Metal9", "drawing", {0, 0, 10, 10}, ""});
    error_of<std::exception>([&] { gds_bytes(c, t); });

    c = small_cell();
    c.shapes.push_back({"Metal1", "label", {0, 0, 10, 10}, ""});
    error_of<std::runtime_error>([&] { gds_bytes(c, t); });

    for (const Rect &r : {Rect{0, 0, 0, 10}, Rect{0, 10, 10, 5}}) {
        c = small_cell();
        c.shapes.push_back({"Metal1", "drawing", r, ""});
        error_of<std::runtime_error>([&] { gds_bytes(c, t); });
    }

    c = small_cell();
    c.shapes.push_back({"Metal1", "drawing", {0, 0, 10, Coord(1) << 31}, ""});
    error_of<std::runtime_error>([&] { gds_bytes(c, t); });
    c = small_cell();
    c.shapes.push_back({"Metal1", "drawing", {0, 0, 10, (Coord(1) << 31) - 1}, ""});
    EXPECT_NO_THROW(gds_bytes(c, t));

    c = small_cell();
    c.labels.push_back({"Activ", 0, 0, "A"});
    error_of<std::runtime_error>([&] { gds_bytes(c, t); });

    c = small_cell();
    c.labels.push_back({"Metal1", 0, 0, ""});
    error_of<std::runtime_error>([&] { gds_bytes(c, t); });
}

TEST(Gds, WritesTheFile) {
    const std::string path = testing::TempDir() + "beset_test_gds.gds";
    write_gds(path, small_cell(), tmpl());
    std::ifstream in(path, std::ios::binary);
    const std::vector<unsigned char> bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_EQ(bytes, gds_bytes(small_cell(), tmpl()));
    std::remove(path.c_str());

    const std::string message =
        error_of<std::runtime_error>([] { write_gds("/nonexistent/dir/x.gds", small_cell(), tmpl()); });
    EXPECT_NE(message.find("/nonexistent/dir/x.gds"), std::string::npos) << message;
}
