// ============================================================================
// route_parts.h    route parts, their options and their conflicts
// ============================================================================
#pragma once

#include "vialatch/router.h"

#include <string>
#include <vector>

namespace vialatch {

// ----------------------------------------------------------------------------
// Shapes
// ----------------------------------------------------------------------------

struct Piece {
    Layer layer = Layer::metal1;
    Rect rect;
    bool on_poly = false;  // a contact on a gate pad rather than on Activ
    bool access = false;   // the Via1 and Metal2 of an access point: modelled, never drawn
};

// Two shapes of different nets that touch are a short
bool touches(const Rect& a, const Rect& b);

// Two shapes that do not touch but lie closer than the spacing
bool too_close(const Rect& a, const Rect& b, nm spacing);

// ----------------------------------------------------------------------------
// Boolean structure, kept free of z3
// ----------------------------------------------------------------------------
// A literal is +(v + 1) for variable v and -(v + 1) for its negation.

inline int pos(int v) { return v + 1; }
inline int neg(int v) { return -(v + 1); }

struct Logic {
    struct AtLeast {
        std::vector<int> vars;
        int count = 0;
    };
    std::vector<std::string> names;
    std::vector<int> group;  // exclusive group of each variable, -1 for none
    std::vector<std::vector<int>> clauses;
    std::vector<std::vector<int>> exactly_one, at_most_one;
    std::vector<AtLeast> at_least;

    int add(const std::string& name);
    int size() const { return static_cast<int>(names.size()); }
    void implies(int a, int b) { clauses.push_back({neg(a), pos(b)}); }
    void define_and(int v, const std::vector<int>& literals);
    void define_or(int v, const std::vector<int>& vars);
    void exactly(const std::vector<int>& vars);
    void at_most(const std::vector<int>& vars);
};

// ----------------------------------------------------------------------------
// Items: options of parts, and the stubs and segments they fix
// ----------------------------------------------------------------------------

enum class ItemKind { contact, strap, pad, bar, segment, stub, access, join, wall };

struct Item {
    ItemKind kind = ItemKind::contact;
    std::string net;
    std::string name;
    std::vector<Piece> pieces;
    nm length = 0;               // wire length it adds
    int missing = 0;             // legal contact rows it leaves out
    int var = -1;
    std::vector<int> condition;  // literals whose conjunction it is; empty for a free option
    int inner = -1;              // variable that this item implies: its option or a shorter stub
    bool dropped = false;
    std::string dropped_because;
    bool gives_access = false;   // an access pad of a pin
    nm access_x = 0, access_y = 0;
};

struct Part {
    std::string net, name;
    std::vector<int> items;
    bool optional = false;  // an access point: at most one option
};

struct RouteModel {
    Logic logic;
    std::vector<Item> items;
    std::vector<Part> parts;
    std::vector<NetRect> fixed;  // rails, Activ and stripes
    ModelCounts counts;
    std::vector<std::string> failures;  // parts left with no legal option
    std::vector<std::pair<std::string, int>> walls;  // wall net and the variable of its Metal2 wall
};

// Option building: parts, options, stubs, segments and their structure
RouteModel build_options(const CellGeometry& geometry, const Template& tp);

// Conflict computation: drops options that meet fixed shapes and adds one
// clause for each conflicting pair of items
void compute_conflicts(RouteModel& model, const CellGeometry& geometry, const Template& tp);

// Selection: z3 picks one option per part, contacts first and wire length
// second, each optimum closed by an unsatisfiable check one below
RouteAttempt select_route(const RouteModel& model, const CellGeometry& geometry, const Template& tp);

}  // namespace vialatch
