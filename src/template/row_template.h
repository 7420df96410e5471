// Row template of the ovs_hv site, derived from the kit's rule table.
#pragma once

#include <string>
#include <vector>

#include "rules/rules.h"

namespace ovs {

struct Band {
    std::string name;
    Coord low = 0;   // lowest Activ edge allowed
    Coord high = 0;  // highest Activ edge allowed
    bool channel_above = false;  // devices are aligned to the side facing the channel
};

struct RowTemplate {
    // SITE AND TRACKS
    Coord site_width = 0;    // Metal2 pitch
    Coord unit = 0;          // placement and Metal1 column step, half a site
    Coord track_pitch = 0;   // Metal1 pitch
    int tracks = 18;         // Metal1 tracks in one row height
    Coord height = 0;

    // METAL1
    Coord wire_half = 0;     // half width of a Metal1 wire and of its node
    Coord cap_half = 0;      // half length of the Metal1 over a contact, along its track
    Coord pin_half_x = 0;    // half sides of a pin pad, the Metal1 of a Via1 landing
    Coord pin_half_y = 0;
    int area_run_along = 0;  // nodes of a horizontal wire that meets M1.d alone
    int area_run_across = 0; // nodes of a vertical wire that meets M1.d alone
    Coord rail_half = 0;     // half width of the rails on the row edges
    Coord metal_space = 0;   // M1.b
    Coord metal_area = 0;    // M1.d, nm2

    // CONTACTS AND ACTIV
    Coord contact = 0;       // Cnt.a
    Coord contact_space = 0; // Cnt.b
    Coord activ_enclosure = 0;   // Cnt.c
    Coord contact_reach = 0;     // contact half plus Cnt.c: Activ beyond a contact centre
    Coord poly_pad_half = 0;     // half height of a poly contact pad
    Coord activ_space = 0;       // Act.b
    int edge_units = 0;          // least column of a contacted Activ column from a cell side
    int activ_units = 0;         // least distance of two unshared Activ columns
    Coord activ_area = 0;        // Act.d, nm2

    // POLY
    Coord endcap = 0;            // Gat.c
    Coord poly_space = 0;        // Gat.b
    Coord hv_poly_space = 0;     // Gat.b1
    Coord poly_activ_space = 0;  // Gat.d
    Coord poly_contact_activ = 0; // Cnt.e
    Coord contact_poly_space = 0; // Cnt.f
    Coord poly_contact_enclosure = 0; // Cnt.d

    // WELLS AND IMPLANTS
    Coord nwell_low = 0;     // NWell edge above the VSS edge
    Coord nwell_top = 0;     // NWell top, above the VDDH edge
    Coord nwell_side = 0;    // NWell reach past each side edge
    Coord tgo_margin = 0;    // ThickGateOx reach past every edge
    Coord psd_low = 0;       // pSD band of pMOS cells
    Coord psd_high = 0;
    Coord psd_tie_enclosure = 0; // pSD.c1
    Coord psd_space_pwell = 0;   // pSD.d, to N+ Activ in PWell
    Coord psd_space_nwell = 0;   // pSD.d1, to N+ Activ in NWell
    Coord island_low = 0;    // VDDL NWell island
    Coord island_high = 0;
    Coord island_side = 0;   // island NWell from a cell side
    Coord nwell_space_n = 0;     // NW.d1, to N+ Activ outside
    Coord nwell_space_tie = 0;   // NW.f1, to a substrate tie
    Coord nwell_space_thin = 0;  // NW.d, to thin N+ Activ outside

    // THIN REGION
    Coord hole_low = 0;          // ThickGateOx hole, from the VSS edge
    Coord hole_high = 0;
    Coord hole_side = 0;         // least hole distance from a cell side
    Coord hole_width = 0;        // TGO.e
    Coord thin_activ_space = 0;  // TGO.b, thin Activ inside the hole edge
    Coord thin_gate_space = 0;   // TGO.d, thin gate over Activ inside the hole edge
    Coord thick_activ_enclosure = 0; // TGO.a, hv Activ outside the hole edge
    Coord thick_gate_enclosure = 0;  // TGO.c, hv gate over Activ outside the hole edge
    int hole_units = 0;          // least distance of a thin and an hv contacted Activ column

    // METAL2 AND VIA1
    Coord via = 0;               // V1.a
    Coord via_space = 0;         // V1.b
    Coord metal2_half = 0;       // half width of a Metal2 wire and of the VDDL pin
    Coord metal2_cap = 0;        // half length of the Metal2 over a Via1, along its track (M2.c1)
    Coord metal2_space = 0;      // M2.b
    Coord metal2_area = 0;       // M2.d, nm2
    int metal2_area_run = 0;     // nodes of a Metal2 wire that meets M2.d alone
    Coord metal2_edge = 0;       // Metal2 from the top and bottom edges: half the rail plus M2.b
    Coord metal2_side = 0;       // Metal2 from a side edge: half of M2.b
    Coord strap_reach = 0;       // VDDL pin past the mid-height: half a Metal3 strap plus the Via2 end cap
    int access_tracks = 2;       // tracks above and below a signal pad kept free of Metal2 on its column

    Band nmos, pmos, island, thin_nmos;

    Coord track_y(int track) const { return track * track_pitch; }
    Coord mid_height() const { return height / 2; }
    Coord column_x(int column) const { return column * unit; }
};

RowTemplate make_template(const Rules &rules, Coord site_width, Coord track_pitch);

// Metal1 and Metal2 pitches of the kit's technology LEF.
struct TrackPitches {
    Coord metal1 = 0;
    Coord metal2 = 0;
};
TrackPitches read_tech_lef(const std::string &path);
std::string tech_lef_path(const std::string &pdk_root, const std::string &kit);

}  // namespace ovs
