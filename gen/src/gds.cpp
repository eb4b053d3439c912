// ============================================================================
// gds.cpp    GDSII stream writer
// ============================================================================

#include "vialatch/layout.h"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <set>

namespace vialatch {

namespace {

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

class Stream {
  public:
    explicit Stream(const std::string& path) : out_(path, std::ios::binary) {
        if (!out_) throw Error("cannot write " + path);
    }
    void record(std::uint8_t type, std::uint8_t data, const std::vector<std::uint8_t>& body) {
        std::size_t size = body.size() + 4;
        put16(static_cast<std::uint16_t>(size));
        out_.put(static_cast<char>(type));
        out_.put(static_cast<char>(data));
        out_.write(reinterpret_cast<const char*>(body.data()), static_cast<std::streamsize>(body.size()));
    }
    void empty(std::uint8_t type) { record(type, 0x00, {}); }
    void int16(std::uint8_t type, std::vector<std::int16_t> values) {
        std::vector<std::uint8_t> b;
        for (auto v : values) push16(b, static_cast<std::uint16_t>(v));
        record(type, 0x02, b);
    }
    void int32(std::uint8_t type, std::vector<std::int32_t> values) {
        std::vector<std::uint8_t> b;
        for (auto v : values) push32(b, static_cast<std::uint32_t>(v));
        record(type, 0x03, b);
    }
    void real8(std::uint8_t type, std::vector<double> values) {
        std::vector<std::uint8_t> b;
        for (double v : values) {
            std::uint64_t bits = excess64(v);
            for (int i = 7; i >= 0; --i) b.push_back(static_cast<std::uint8_t>(bits >> (8 * i)));
        }
        record(type, 0x05, b);
    }
    void text(std::uint8_t type, const std::string& s) {
        std::vector<std::uint8_t> b(s.begin(), s.end());
        if (b.size() % 2) b.push_back(0);
        record(type, 0x06, b);
    }
    bool good() const { return static_cast<bool>(out_); }

  private:
    static void push16(std::vector<std::uint8_t>& b, std::uint16_t v) {
        b.push_back(static_cast<std::uint8_t>(v >> 8));
        b.push_back(static_cast<std::uint8_t>(v));
    }
    static void push32(std::vector<std::uint8_t>& b, std::uint32_t v) {
        for (int i = 3; i >= 0; --i) b.push_back(static_cast<std::uint8_t>(v >> (8 * i)));
    }
    void put16(std::uint16_t v) {
        out_.put(static_cast<char>(v >> 8));
        out_.put(static_cast<char>(v));
    }
    // GDSII real: sign, excess-64 base-16 exponent, 56-bit mantissa
    static std::uint64_t excess64(double v) {
        if (v == 0) return 0;
        std::uint64_t sign = v < 0 ? 1ull << 63 : 0;
        v = std::fabs(v);
        int exponent = 64;
        while (v >= 1) { v /= 16; ++exponent; }
        while (v < 1.0 / 16) { v *= 16; --exponent; }
        auto mantissa = static_cast<std::uint64_t>(std::llround(v * std::pow(2.0, 56)));
        return sign | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }
    std::ofstream out_;
};

enum : std::uint8_t {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
    STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E,
    XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16, STRING = 0x19
};

std::string layer_name(Layer layer) {
    switch (layer) {
        case Layer::activ: return "Activ.drawing";
        case Layer::poly: return "GatPoly.drawing";
        case Layer::cont: return "Cont.drawing";
        case Layer::metal1: return "Metal1.drawing";
        case Layer::via1: return "Via1.drawing";
        case Layer::metal2: return "Metal2.drawing";
        case Layer::psd: return "pSD.drawing";
        case Layer::nwell: return "NWell.drawing";
    }
    return "";
}

void boundary(Stream& s, std::pair<int, int> layer, const Rect& r) {
    s.empty(BOUNDARY);
    s.int16(LAYER, {static_cast<std::int16_t>(layer.first)});
    s.int16(DATATYPE, {static_cast<std::int16_t>(layer.second)});
    auto x1 = static_cast<std::int32_t>(r.x1), y1 = static_cast<std::int32_t>(r.y1);
    auto x2 = static_cast<std::int32_t>(r.x2), y2 = static_cast<std::int32_t>(r.y2);
    s.int32(XY, {x1, y1, x2, y1, x2, y2, x1, y2, x1, y1});
    s.empty(ENDEL);
}

}  // namespace

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

void write_gds(const Layout& layout, const Template& tp, const std::string& path) {
    Stream s(path);
    // Fixed time stamps keep the stream identical from run to run
    std::vector<std::int16_t> stamp{2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0};
    s.int16(HEADER, {600});
    s.int16(BGNLIB, stamp);
    s.text(LIBNAME, "vialatch");
    s.real8(UNITS, {1e-3, 1e-9});
    s.int16(BGNSTR, stamp);
    s.text(STRNAME, layout.cell);

    boundary(s, tp.layers("prBoundary.boundary"), Rect{0, 0, layout.width, layout.height});
    std::set<std::string> pins;
    for (const auto& [port, dir] : layout.direction) pins.insert(port);
    for (const auto& r : layout.rects) {
        if (r.rect.width() <= 0 || r.rect.height() <= 0) continue;
        boundary(s, tp.layers(layer_name(r.layer)), r.rect);
        if (r.layer == Layer::metal1 && pins.count(r.net)) boundary(s, tp.layers("Metal1.pin"), r.rect);
    }
    auto text_layer = tp.layers("Metal1.text");
    for (const auto& l : layout.labels) {
        s.empty(TEXT);
        s.int16(LAYER, {static_cast<std::int16_t>(text_layer.first)});
        s.int16(TEXTTYPE, {static_cast<std::int16_t>(text_layer.second)});
        s.int32(XY, {static_cast<std::int32_t>(l.x), static_cast<std::int32_t>(l.y)});
        s.text(STRING, l.text);
        s.empty(ENDEL);
    }
    s.empty(ENDSTR);
    s.empty(ENDLIB);
    if (!s.good()) throw Error("writing " + path + " failed");
}

}  // namespace vialatch
