// ============================================================================
// layout.cpp    rails, wells, implants, ties and labels of a cell
// ============================================================================

#include "vialatch/layout.h"

#include <set>

namespace vialatch {

// ----------------------------------------------------------------------------
// Shapes every row cell carries
// ----------------------------------------------------------------------------

static Layout frame(const Netlist& netlist, nm width, const Template& tp) {
    Layout out;
    out.cell = netlist.cell;
    out.width = width;
    out.height = tp.height;
    out.ports = netlist.ports;
    nm rail = tp.rail_width / 2;
    out.rects.push_back({Layer::metal1, Rect{0, -rail, width, rail}, tp.kinds.ground});
    out.rects.push_back({Layer::metal1, Rect{0, tp.height - rail, width, tp.height + rail}, tp.kinds.power});
    out.rects.push_back({Layer::nwell, Rect{0, tp.well_edge, width, tp.height}, ""});
    out.labels.push_back({tp.kinds.ground, width / 2, 0});
    out.labels.push_back({tp.kinds.power, width / 2, tp.height});
    out.direction[tp.kinds.ground] = "INOUT";
    out.direction[tp.kinds.power] = "INOUT";
    return out;
}

Layout transistor_layout(const Netlist& netlist, const CellGeometry& geometry, const Route& route, const Template& tp) {
    Layout out = frame(netlist, geometry.width, tp);
    out.rects.push_back({Layer::psd, Rect{0, tp.well_edge, geometry.width, tp.height}, ""});
    for (const auto& r : geometry.fixed) out.rects.push_back(r);
    for (const auto& r : route.shapes) out.rects.push_back(r);

    std::set<std::string> drains;
    for (const auto& d : netlist.devices) drains.insert({d.drain, d.source});
    for (const auto& p : geometry.pins) {
        out.direction[p] = drains.count(p) ? "OUTPUT" : "INPUT";
        for (const auto& a : route.access)
            if (a.pin == p) {
                out.labels.push_back({p, a.x, a.y});
                break;
            }
    }
    return out;
}

// ----------------------------------------------------------------------------
// Tap and fill
// ----------------------------------------------------------------------------

// Contacts in a row along a tie, centred, at the kit's least pitch
static std::vector<nm> contact_centres(nm lo, nm hi, const Template& tp) {
    nm cnt = tp.rules("Cnt_a"), pitch = cnt + tp.rules("Cnt_b"), enclosure = tp.rules("Cnt_c");
    nm span = hi - lo - 2 * enclosure;
    if (span < cnt) return {};
    nm count = (span - cnt) / pitch + 1;
    nm first = (lo + hi) / 2 - (count - 1) * pitch / 2;
    first -= first % to_nm(tp.rules.raw("grid"));
    std::vector<nm> out;
    for (nm i = 0; i < count; ++i) out.push_back(first + i * pitch);
    return out;
}

Layout tap_layout(const Netlist& netlist, const Template& tp) {
    nm width = tp.tap_sites * tp.site_width;
    Layout out = frame(netlist, width, tp);
    nm cnt = tp.rules("Cnt_a") / 2, m1 = tp.rules("M1_a") / 2, endcap = tp.rules("M1_c1");
    nm gap_n = tp.rules("pSD_d1"), gap_cont = tp.rules("Cnt_g1");
    nm cover_p = tp.rules("pSD_c1"), cover_cont = tp.rules("Cnt_g2");
    const Rect& n = tp.ntie;
    const Rect& p = tp.ptie;

    // N+ tie to VDD, contacts in a column
    out.rects.push_back({Layer::activ, n, tp.kinds.power});
    nm nx = (n.x1 + n.x2) / 2;
    auto nys = contact_centres(n.y1, n.y2, tp);
    if (nys.empty()) throw Error(netlist.cell + ": the template's N+ tie holds no contact");
    for (nm y : nys) out.rects.push_back({Layer::cont, box(nx, y, cnt, cnt), tp.kinds.power});
    out.rects.push_back({Layer::metal1, Rect{nx - m1, nys.front() - cnt - endcap, nx + m1, tp.height}, tp.kinds.power});

    // P+ tie to VSS, contacts in a row
    out.rects.push_back({Layer::activ, p, tp.kinds.ground});
    nm py = (p.y1 + p.y2) / 2;
    auto pxs = contact_centres(p.x1, p.x2, tp);
    if (pxs.empty()) throw Error(netlist.cell + ": the template's P+ tie holds no contact");
    for (nm x : pxs) out.rects.push_back({Layer::cont, box(x, py, cnt, cnt), tp.kinds.ground});
    out.rects.push_back({Layer::metal1, Rect{pxs.front() - cnt - endcap, 0, pxs.back() + cnt + endcap, py + cnt}, tp.kinds.ground});

    // pSD: a hole around the N+ tie, a cover over the P+ tie
    nm hole_x1 = std::min(n.x1 - gap_n, nx - cnt - gap_cont);
    nm hole_x2 = std::max(n.x2 + gap_n, nx + cnt + gap_cont);
    nm hole_y1 = std::min(n.y1 - gap_n, nys.front() - cnt - gap_cont);
    nm hole_y2 = std::max(n.y2 + gap_n, nys.back() + cnt + gap_cont);
    out.rects.push_back({Layer::psd, Rect{0, tp.well_edge, hole_x1, tp.height}, ""});
    out.rects.push_back({Layer::psd, Rect{hole_x2, tp.well_edge, width, tp.height}, ""});
    out.rects.push_back({Layer::psd, Rect{hole_x1, tp.well_edge, hole_x2, hole_y1}, ""});
    out.rects.push_back({Layer::psd, Rect{hole_x1, hole_y2, hole_x2, tp.height}, ""});
    out.rects.push_back({Layer::psd,
                         Rect{std::min(p.x1 - cover_p, pxs.front() - cnt - cover_cont), std::min(p.y1 - cover_p, py - cnt - cover_cont),
                              std::max(p.x2 + cover_p, pxs.back() + cnt + cover_cont), std::max(p.y2 + cover_p, py + cnt + cover_cont)},
                         ""});
    return out;
}

Layout fill_layout(const Netlist& netlist, int sites, const Template& tp) {
    Layout out = frame(netlist, sites * tp.site_width, tp);
    out.rects.push_back({Layer::psd, Rect{0, tp.well_edge, out.width, tp.height}, ""});
    return out;
}

}  // namespace vialatch
