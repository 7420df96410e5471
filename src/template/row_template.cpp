#include "template/row_template.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace ovs {

RowTemplate make_template(const Rules &rules, Coord site_width, Coord track_pitch) {
    RowTemplate row;
    Coord grid = rules.grid();
    if (site_width <= 0 || track_pitch <= 0 || site_width % (2 * grid) != 0)
        throw RuleError("site width and track pitch must be positive and the site an even count of grid steps");

    // SITE AND TRACKS
    row.site_width = site_width;
    row.unit = site_width / 2;
    row.track_pitch = track_pitch;
    row.height = row.tracks * track_pitch;

    // METAL1
    row.metal_space = rules.nm("M1_b");
    row.metal_area = static_cast<Coord>(std::llround(rules.value("M1_d") * 1e6));
    row.contact = rules.nm("Cnt_a");
    // A contact is covered by M1.c across its track and by the M1.c1 end
    // caps along it, so its Metal1 is as wide as a wire where M1.c allows.
    row.wire_half = ceil_to(std::max(rules.nm("M1_a"), row.contact + 2 * rules.nm("M1_c")) / 2, grid);
    row.cap_half = ceil_to(row.contact / 2 + rules.nm("M1_c1"), grid);
    Coord via = rules.nm("V1_a");
    row.pin_half_x = ceil_to(std::max(via / 2 + rules.nm("V1_c1"), row.cap_half), grid);
    row.pin_half_y = ceil_to(std::max(via / 2 + rules.nm("V1_c"), row.wire_half), grid);
    // Least runs of wire nodes whose Metal1 alone meets M1.d.
    Coord wire = 2 * row.wire_half;
    row.area_run_along = 1;
    while ((row.area_run_along - 1) * row.unit * wire + wire * wire < row.metal_area) ++row.area_run_along;
    row.area_run_across = 1;
    while ((row.area_run_across - 1) * track_pitch * wire + wire * wire < row.metal_area) ++row.area_run_across;
    // The rails stay just under the width at which M1.e widens the spacing.
    row.rail_half = rules.nm("M1_e_w") / 2 - grid;

    // CONTACTS AND ACTIV
    row.contact_space = rules.nm("Cnt_b");
    row.activ_enclosure = rules.nm("Cnt_c");
    row.contact_reach = row.contact / 2 + row.activ_enclosure;
    row.activ_space = rules.nm("Act_b");
    row.edge_units = static_cast<int>(ceil_div(row.activ_space / 2 + row.contact_reach, row.unit));
    row.activ_area = static_cast<Coord>(std::llround(rules.value("Act_d") * 1e6));
    row.activ_units = static_cast<int>(ceil_div(row.activ_space + 2 * row.contact_reach, row.unit));

    // POLY
    row.endcap = rules.nm("Gat_c");
    row.poly_space = rules.nm("Gat_b");
    row.hv_poly_space = rules.nm("Gat_b1");
    row.poly_activ_space = rules.nm("Gat_d");
    row.poly_contact_activ = rules.nm("Cnt_e");
    row.contact_poly_space = rules.nm("Cnt_f");
    row.poly_contact_enclosure = rules.nm("Cnt_d");
    row.poly_pad_half = row.contact / 2 + row.poly_contact_enclosure;

    // WELLS
    // The NWell edge leaves room below it for a VDDL island that holds the
    // narrowest contacted Activ with NW.c1 on both sides, NW.b1 from the
    // island of the mirrored row and NW.b1 from the VDDH NWell.
    Coord island_height = 2 * rules.nm("NW_c1") + 2 * row.contact_reach;
    // The island's Activ is centred on a Metal1 track so that its contacts
    // fall on the routing grid.
    row.island_low = rules.nm("NW_b1") / 2;
    Coord island_centre = row.island_low + rules.nm("NW_c1") + row.contact_reach;
    row.island_low += ceil_to(island_centre, row.track_pitch) - island_centre;
    row.island_high = row.island_low + island_height;
    row.island_side = rules.nm("NW_b1") / 2;
    row.nwell_space_n = rules.nm("NW_d1");
    row.nwell_space_tie = rules.nm("NW_f1");
    row.nwell_low = row.island_high + rules.nm("NW_b1");

    // BANDS
    row.nmos = {"hv_nmos", rules.nm("Gat_b") / 2 + row.endcap, row.nwell_low - rules.nm("NW_d1"), true};
    Coord pmos_low = row.nwell_low + rules.nm("NW_c1");
    // pSD stops half of pSD.b short of the VDDH edge, because a mirrored row
    // may meet it with a cell that has no pSD there and the two bands would
    // touch corner to corner. It must enclose the thick-oxide pFET gate by pSD.i1.
    row.psd_high = row.height - ceil_to(rules.nm("pSD_b") / 2, grid);
    Coord pmos_high = std::min(row.height - rules.nm("Gat_b") / 2 - row.endcap, row.psd_high - rules.nm("pSD_i1"));
    row.pmos = {"hv_pmos", pmos_low, pmos_high, false};
    row.island = {"vddl_island", row.island_low + rules.nm("NW_c1"), row.island_high - rules.nm("NW_c1"), false};
    row.psd_low = pmos_low - rules.nm("pSD_i1");
    row.psd_tie_enclosure = rules.nm("pSD_c1");
    row.psd_space_pwell = rules.nm("pSD_d");
    row.psd_space_nwell = rules.nm("pSD_d1");

    row.nwell_top = pmos_high + rules.nm("NW_c1");
    Coord edge_margin = row.edge_units * row.unit - row.contact_reach;
    row.nwell_side = std::max<Coord>(0, rules.nm("NW_c1") - edge_margin);
    row.tgo_margin = ceil_to(rules.nm("TGO_e") / 2, grid);

    // THIN REGION
    // The hole keeps the reach of a neighbour's ThickGateOx, and half of
    // TGO.f, from every edge, so that the oxide between two holes of abutted
    // or mirrored cells keeps its width. It is as tall as the island, so any
    // nMOS that may stand above the island may also stand above the hole.
    row.nwell_space_thin = rules.nm("NW_d");
    row.hole_width = rules.nm("TGO_e");
    row.hole_side = std::max(row.tgo_margin, ceil_to(rules.nm("TGO_f") / 2, grid));
    row.hole_low = row.hole_side;
    row.hole_high = row.island_high;
    row.thick_activ_enclosure = rules.nm("TGO_a");
    row.thin_activ_space = rules.nm("TGO_b");
    row.thick_gate_enclosure = rules.nm("TGO_c");
    row.thin_gate_space = rules.nm("TGO_d");
    row.hole_units = static_cast<int>(
        ceil_div(row.thick_activ_enclosure + row.thin_activ_space + 2 * row.contact_reach, row.unit));
    // Thin gates span their Activ in y, so TGO.d holds the band inside the hole.
    row.thin_nmos = {"thin_nmos", row.hole_low + row.thin_gate_space, row.hole_high - row.thin_gate_space, true};

    // METAL2 AND VIA1
    // A Metal2 wire runs along a track, so a Via1 takes its M2.c1 end caps
    // along the track and Mn.c across it. The grid's via stack on a rail
    // carries a Metal2 pad as wide as the rail, so Metal2 keeps M2.b from
    // the rail's width; half of M2.b from a side edge keeps M2.b between
    // abutted and flipped neighbours.
    row.via = rules.nm("V1_a");
    row.via_space = rules.nm("V1_b");
    row.metal2_half = ceil_to(std::max(rules.nm("Mn_a"), row.via + 2 * rules.nm("Mn_c")) / 2, grid);
    row.metal2_cap = ceil_to(std::max(row.via / 2 + rules.nm("M2_c1"), row.metal2_half), grid);
    row.metal2_space = rules.nm("Mn_b");
    row.metal2_area = static_cast<Coord>(std::llround(rules.value("Mn_d") * 1e6));
    Coord metal2 = 2 * row.metal2_half;
    row.metal2_area_run = 1;
    while ((row.metal2_area_run - 1) * row.unit * metal2 + metal2 * metal2 < row.metal2_area) ++row.metal2_area_run;
    row.metal2_edge = row.rail_half + row.metal2_space;
    row.metal2_side = ceil_to(row.metal2_space / 2, grid);
    row.strap_reach = ceil_to(std::max(rules.nm("Mn_a"), rules.nm("Vn_a")) / 2 + rules.nm("Vn_c1"), grid);

    if (row.nmos.high - row.nmos.low < 2 * row.contact_reach || row.pmos.high - row.pmos.low < 2 * row.contact_reach)
        throw RuleError("row template leaves no room for a contacted Activ in a band");
    if (row.island.low < row.thin_nmos.low || row.island.high > row.thin_nmos.high)
        throw RuleError("row template leaves the island's Activ closer than TGO.d to the ThickGateOx hole edge");
    if (row.thin_nmos.high - row.thin_nmos.low < 2 * row.contact_reach || row.hole_high - row.hole_low < row.hole_width)
        throw RuleError("row template leaves no room for a contacted thin Activ in the ThickGateOx hole");
    if (row.psd_low < row.nmos.high + rules.nm("pSD_j1"))
        throw RuleError("row template puts the pSD band within pSD.j1 of the nMOS band");
    return row;
}

std::string tech_lef_path(const std::string &pdk_root, const std::string &kit) {
    if (kit != "ihp-sg13g2") throw RuleError("unknown kit '" + kit + "': no technology LEF known");
    return pdk_root + "/" + kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
}

TrackPitches read_tech_lef(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw RuleError("cannot read technology LEF " + path);
    TrackPitches pitches;
    std::string line, layer;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "LAYER") words >> layer;
        else if (keyword == "END") layer.clear();
        else if (keyword == "PITCH" && (layer == "Metal1" || layer == "Metal2")) {
            double um = 0;
            if (!(words >> um) || um <= 0) throw RuleError("garbled PITCH of " + layer + " in " + path);
            Coord value = static_cast<Coord>(std::llround(um * 1000.0));
            (layer == "Metal1" ? pitches.metal1 : pitches.metal2) = value;
        }
    }
    if (pitches.metal1 == 0 || pitches.metal2 == 0)
        throw RuleError("technology LEF " + path + " gives no Metal1 or Metal2 pitch");
    return pitches;
}

}  // namespace ovs
