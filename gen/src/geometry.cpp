// ============================================================================
// geometry.cpp    diffusion, stripes and terminals of one placement
// ============================================================================

#include "vialatch/router.h"

#include <algorithm>
#include <set>

namespace vialatch {

// ----------------------------------------------------------------------------
// Geometry of a placement
// ----------------------------------------------------------------------------

CellGeometry derive_geometry(const Netlist& netlist, const Placement& placement, nm offset, const Template& tp) {
    CellGeometry g;
    g.cell = netlist.cell;
    g.sites = placement.sites;
    g.width = placement.width;
    g.offset = offset;

    nm half = tp.gate_length() / 2;
    nm contact = tp.contact_offset();
    nm end = tp.end_extension();
    nm endcap = tp.rules("Gat_c");
    nm gat_d = tp.rules("Gat_d");
    nm grid = to_nm(tp.rules.raw("grid"));

    auto band = [&](bool pmos, nm width) {
        return pmos ? std::pair<nm, nm>{tp.pmos_top - width, tp.pmos_top}
                    : std::pair<nm, nm>{tp.nmos_bottom, tp.nmos_bottom + width};
    };
    auto activ = [&](bool pmos, nm x1, nm x2, nm width, const std::string& net) {
        auto [y1, y2] = band(pmos, width);
        g.fixed.push_back({Layer::activ, Rect{x1, y1, x2, y2}, net});
    };
    auto terminal = [&](bool pmos, const std::string& net, nm x, nm width) {
        auto [y1, y2] = band(pmos, width);
        g.terminals.push_back({pmos, net, x, y1, y2});
    };

    // Gate columns; a half column's stripe stops Gat.c past its diffusion
    for (const auto& f : placement.fingers) {
        auto& column = g.gate_columns[f.x + offset];
        if (f.pmos) {
            column.pmos = f.gate;
            column.pmos_end = band(true, f.width).first - endcap;
        } else {
            column.nmos = f.gate;
            column.nmos_end = band(false, f.width).second + endcap;
        }
    }
    for (const auto& [x, column] : g.gate_columns) {
        if (column.through()) {
            g.fixed.push_back({Layer::poly, Rect{x - half, tp.nmos_bottom - endcap, x + half, tp.pmos_top + endcap}, column.nmos});
            continue;
        }
        if (!column.nmos.empty())
            g.fixed.push_back({Layer::poly, Rect{x - half, tp.nmos_bottom - endcap, x + half, column.nmos_end}, column.nmos});
        if (!column.pmos.empty())
            g.fixed.push_back({Layer::poly, Rect{x - half, column.pmos_end, x + half, tp.pmos_top + endcap}, column.pmos});
    }

    // Diffusion and terminals of each row
    auto plain = plain_nets(netlist, placement.fingers);
    for (bool row : {false, true}) {
        std::vector<Finger> fs;
        for (auto f : placement.fingers)
            if (f.pmos == row) {
                f.x += offset;
                fs.push_back(f);
            }
        std::sort(fs.begin(), fs.end(), [](const Finger& a, const Finger& b) { return a.pos < b.pos; });
        for (std::size_t k = 0; k < fs.size(); ++k) {
            const Finger& f = fs[k];
            activ(row, f.x - half, f.x + half, f.width, f.gate);

            if (k == 0) {
                activ(row, f.x - half - end, f.x - half, f.width, f.left());
                terminal(row, f.left(), f.x - contact, f.width);
            }
            if (k + 1 == fs.size()) {
                activ(row, f.x + half, f.x + half + end, f.width, f.right());
                terminal(row, f.right(), f.x + contact, f.width);
                continue;
            }
            const Finger& h = fs[k + 1];
            if (f.right() != h.left() || f.cut) {
                activ(row, f.x + half, f.x + half + end, f.width, f.right());
                terminal(row, f.right(), f.x + contact, f.width);
                activ(row, h.x - half - end, h.x - half, h.width, h.left());
                terminal(row, h.left(), h.x - contact, h.width);
                continue;
            }

            // Shared diffusion; a wider neighbour keeps Gat.d from the narrower gate
            nm narrow = std::min(f.width, h.width);
            activ(row, f.x + half, h.x - half, narrow, f.right());
            if (f.width < h.width) activ(row, f.x + half + gat_d, h.x - half, h.width, f.right());
            if (h.width < f.width) activ(row, f.x + half, h.x - half - gat_d, f.width, f.right());
            bool is_plain = std::find(plain.begin(), plain.end(), f.right()) != plain.end();
            if (!is_plain) {
                nm middle = (f.x + h.x) / 2;
                middle -= middle % grid;
                terminal(row, f.right(), f.shared_contact ? *f.shared_contact + offset : middle, narrow);
            }
        }
    }

    std::set<std::string> nets;
    for (const auto& [x, column] : g.gate_columns)
        for (const auto* n : {&column.nmos, &column.pmos})
            if (!n->empty()) nets.insert(*n);
    for (const auto& t : g.terminals) nets.insert(t.net);
    for (const auto& p : netlist.ports) nets.insert(p);
    g.nets.assign(nets.begin(), nets.end());
    for (const auto& p : netlist.ports)
        if (p != tp.kinds.power && p != tp.kinds.ground) g.pins.push_back(p);
    return g;
}

// ----------------------------------------------------------------------------
// Area of a union of rectangles
// ----------------------------------------------------------------------------

double union_area(const std::vector<Rect>& rects) {
    std::vector<nm> xs, ys;
    for (const auto& r : rects) {
        xs.insert(xs.end(), {r.x1, r.x2});
        ys.insert(ys.end(), {r.y1, r.y2});
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    double area = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            Rect cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            for (const auto& r : rects)
                if (r.contains(cell)) {
                    area += to_um(cell.width()) * to_um(cell.height());
                    break;
                }
        }
    return area;
}

}  // namespace vialatch
