// Placed geometry of a cell: Activ, contacts and gates in row coordinates.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "template/row_template.h"

namespace ovs {

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A check that ended on its count of rlimit units or rounds, with no verdict.
struct LimitReached : SolveError {
    LimitReached(const std::string &message, double spent) : SolveError(message), spent(spent) {}
    double spent = 0;  // rlimit units
};

struct ItemPlace {
    int start = 0;       // column of the first contacted Activ column
    bool flipped = false;
};

// ThickGateOx hole of the thin region, in x; empty where the cell has no
// thin device. It spans row.hole_low to row.hole_high in y.
struct Hole {
    Coord left = 0, right = 0;
    bool empty() const { return right <= left; }
};

struct Placement {
    int width_units = 0;
    std::vector<ItemPlace> items;
    Hole hole;
};

// Terminal columns of an item as placed.
struct Column {
    int x = 0;
    std::string net;
    bool gate = false;
    int finger = 0;
};
std::vector<Column> item_columns(const Item &item, const ItemPlace &place);

// Least column of an item's first contacted Activ column from a cell side.
int edge_units(const RowTemplate &row, const Item &item);

// An hv item of the lower half whose Activ clears the top of the hole by
// TGO.c (TGO.a for a tie), so that it may stand above the hole.
bool stands_above_hole(const RowTemplate &row, const Item &item);
// A tie whose Activ fits inside the hole in y by TGO.b, so that it may
// stand on either side of the hole edge.
bool fits_in_hole(const RowTemplate &row, const Item &item);

// Columns between the Activ of a VDDL island and a lower-half item beside
// it, NW.c1 inside the island and NW.d1, NW.d or NW.f1 outside; 0 where the
// item may stand above the island, or is in the island or the pMOS band.
int island_gap(const RowTemplate &row, const Item &item);
const char *island_rule(const Item &item);

// Columns between the centres of two thick-oxide gates that keep Gat.b1.
int gate_pitch(const RowTemplate &row, Coord length_a, Coord length_b);

// What two items of one cell must keep between them in x, as the placement
// model adds it and the width bound counts it.
struct PairSpacing {
    bool constrained = false;  // the two cannot overlap in x
    int gap = 0;               // units between their spans when apart
    bool can_share = false;    // may share an end Activ column
};
PairSpacing pair_spacing(const RowTemplate &row, const Item &a, const Item &b);

// Nets that join the diffusions of exactly two single-ended transistors and
// nothing else; the two form a series stack on one Activ with no contact there.
struct Stack {
    std::string net;
    int first = 0, second = 0;  // item indices
    int pitch = 0;              // units between their two gates
};
std::vector<Stack> find_stacks(const RowTemplate &row, const CellSpec &cell);


struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    bool overlaps(const Rect &other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    Rect grown(Coord by) const { return {x0 - by, y0 - by, x1 + by, y1 + by}; }
};

// True where two rectangles are closer than space (Euclidean, as the deck
// measures corners); touching or overlapping counts as closer.
bool closer_than(const Rect &a, const Rect &b, Coord space);

struct ActivShape {
    Rect rect;
    int item = 0;
    bool p_type = false;
    bool tie = false;
    BandKind band = BandKind::nmos;
};

struct ContactColumn {
    int column = 0;
    std::string net;
    std::vector<int> tracks;
    int item = 0;
};

struct Gate {
    int column = 0;
    std::string net;
    Rect poly;      // gate poly with its end caps
    Rect channel;   // GatPoly over Activ
    int item = 0;
};

struct Geometry {
    int width_units = 0;
    Hole hole;
    std::vector<ActivShape> activ;
    std::vector<ContactColumn> contacts;
    std::vector<Gate> gates;
};

// pSD drawn round a P+ Activ, and its space to N+ Activ in that band.
Coord psd_grow(const RowTemplate &row, BandKind band, bool tie);
Coord psd_space_n(const RowTemplate &row, BandKind band);

// The cell with every tie given the fewest contact columns whose Activ
// meets Act.d, where its description leaves the count out.
CellSpec with_tie_columns(const RowTemplate &row, CellSpec cell);
// The cell with the contact columns of every transistor moved out from its
// gates until they keep Cnt.f; only a long gate moves them past 2 columns.
CellSpec with_gate_columns(const RowTemplate &row, CellSpec cell);

std::pair<Coord, Coord> activ_span(const RowTemplate &row, const Item &item);
std::vector<int> contact_tracks(const RowTemplate &row, const Item &item);
// Tracks that a signal may use: off the rails' spacing and not reserved.
std::vector<int> routing_tracks(const RowTemplate &row, const CellSpec &cell);

// Tracks that a signal may use whose pin pad, the Metal1 of a Via1, also
// keeps M1.b from both rails.
std::vector<int> pad_tracks(const RowTemplate &row, const CellSpec &cell);

// METAL2
// Tracks that internal Metal2 may use, metal2_edge clear of the top and
// bottom edges and off the reserved tracks.
std::vector<int> metal2_tracks(const RowTemplate &row, const CellSpec &cell);
// A Metal2 node: a wire M2.a wide, or the Metal2 over a Via1 with its end caps.
Rect metal2_shape(const RowTemplate &row, bool via, int column, int track);
// True where a node's Metal2 keeps half of M2.b from both side edges.
bool metal2_inside(const RowTemplate &row, int width_units, bool via, int column, int track);
// The VDDL pin over its pad: from the pad's Via1 to the mid-height plus the
// strap landing.
Rect vddl_pin(const RowTemplate &row, int column, int track);
// Tracks of the VDDL pad: those of the island's contacts, where the pin
// keeps metal2_edge.
std::vector<int> vddl_pad_tracks(const RowTemplate &row, const CellSpec &cell);
// What a block router may draw on Metal2 at a signal pad: the Metal2 of a
// Via1 in either orientation, and a wire along the pad's column for
// access_tracks above and below.
std::vector<Rect> pin_access(const RowTemplate &row, int column, int track);
// Metal2 tracks whose wire at the column offset comes within M2.b of any of
// the shapes, for offsets -span to span from column.
std::vector<std::vector<int>> metal2_blocked(const RowTemplate &row, const CellSpec &cell, const std::vector<Rect> &shapes,
                                             int column, int span);

Geometry realise(const RowTemplate &row, const CellSpec &cell, const Placement &placement);

}  // namespace ovs
