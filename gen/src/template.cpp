#include "template.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace zarth {

namespace {

const nlohmann::json& lookup(const nlohmann::json& document, const std::string& path)
{
    const nlohmann::json* node = &document;
    std::stringstream parts(path);
    std::string part;
    while (std::getline(parts, part, '.')) {
        if (!node->is_object() || !node->contains(part))
            throw TemplateError("template: missing key '" + path + "'");
        node = &(*node)[part];
    }
    return *node;
}

Coord length(const nlohmann::json& document, const std::string& path)
{
    const auto& node = lookup(document, path);
    if (!node.is_number())
        throw TemplateError("template: key '" + path + "' is not a number");
    return um(node.get<double>());
}

int count(const nlohmann::json& document, const std::string& path)
{
    const auto& node = lookup(document, path);
    if (!node.is_number_integer())
        throw TemplateError("template: key '" + path + "' is not an integer");
    return node.get<int>();
}

std::string text(const nlohmann::json& document, const std::string& path)
{
    const auto& node = lookup(document, path);
    if (!node.is_string())
        throw TemplateError("template: key '" + path + "' is not a string");
    return node.get<std::string>();
}

void pair(const nlohmann::json& document, const std::string& path, Coord& x, Coord& y)
{
    const auto& node = lookup(document, path);
    if (!node.is_array() || node.size() != 2 || !node[0].is_number() || !node[1].is_number())
        throw TemplateError("template: key '" + path + "' is not a pair of numbers");
    x = um(node[0].get<double>());
    y = um(node[1].get<double>());
}

std::string show(Coord value)
{
    std::ostringstream out;
    out << to_um(value);
    return out.str();
}

} // namespace

Coord Template::rule(const std::string& name) const
{
    auto found = rules.find(name);
    if (found == rules.end())
        throw TemplateError("template: no kit rule '" + name + "'");
    return found->second;
}

Layer Template::layer(const std::string& name) const
{
    auto found = layers.find(name);
    if (found == layers.end())
        throw TemplateError("template: no layer '" + name + "'");
    return found->second;
}

Template parse_template(const nlohmann::json& document)
{
    if (!document.is_object())
        throw TemplateError("template: not a JSON object");

    Template tech;
    tech.kit = text(document, "kit");
    if (text(document, "unit") != "um")
        throw TemplateError("template: unit must be um");

    tech.site_name = text(document, "site.name");
    tech.site_class = text(document, "site.class");
    tech.site_symmetry = text(document, "site.symmetry");
    tech.site_width = length(document, "site.width");
    tech.site_height = length(document, "site.height");

    tech.m1_first = length(document, "metal1.first_track");
    tech.m1_pitch = length(document, "metal1.pitch");
    tech.m1_tracks = count(document, "metal1.tracks");
    tech.m1_wire = length(document, "metal1.wire_width");
    pair(document, "metal1.via_pad", tech.m1_pad_x, tech.m1_pad_y);

    tech.m2_first = length(document, "metal2.first_track");
    tech.m2_pitch = length(document, "metal2.pitch");
    tech.m2_wire = length(document, "metal2.wire_width");
    pair(document, "metal2.via_pad", tech.m2_pad_x, tech.m2_pad_y);

    tech.rail_width = length(document, "rails.width");
    tech.vss_track = count(document, "rails.vss_track");
    tech.vdd_track = count(document, "rails.vdd_track");

    tech.pin_first = count(document, "pins.first_track");
    tech.pin_last = count(document, "pins.last_track");
    tech.pin_metal2_tracks = count(document, "pins.metal2_tracks");

    tech.keepout_m1 = length(document, "keepout.metal1");
    tech.keepout_m2 = length(document, "keepout.metal2");
    tech.keepout_activ = length(document, "keepout.activ");

    tech.nwell_bottom = length(document, "nwell.bottom");
    tech.nwell_overhang = length(document, "nwell.overhang");

    tech.ptap_height = length(document, "ties.ptap_height");
    tech.ntap_height = length(document, "ties.ntap_height");
    tech.end_inset = length(document, "ties.end_inset");
    tech.end_contact_rows = count(document, "ties.end_contact_rows");

    tech.psd_tie_bottom = length(document, "psd.tie_bottom");
    tech.psd_tie_top = length(document, "psd.tie_top");
    tech.psd_pmos_bottom = length(document, "psd.pmos_bottom");
    tech.psd_pmos_top = length(document, "psd.pmos_top");
    tech.psd_side = length(document, "psd.side_extension");

    const auto& devices = lookup(document, "devices");
    if (!devices.is_object() || devices.empty())
        throw TemplateError("template: key 'devices' holds no device");
    for (const auto& [name, entry] : devices.items()) {
        DeviceRegion region;
        region.name = name;
        const std::string type = text(document, "devices." + name + ".type");
        if (type != "n" && type != "p")
            throw TemplateError("template: device '" + name + "' has type '" + type + "'");
        region.type = type[0];
        region.bottom = length(document, "devices." + name + ".bottom");
        region.top = length(document, "devices." + name + ".top");
        tech.devices[name] = region;
    }

    tech.poly_width = length(document, "gate.poly_width");
    tech.poly_pad = length(document, "gate.pad");
    tech.poly_endcap = length(document, "gate.endcap");
    tech.pad_to_activ = length(document, "gate.pad_to_activ");

    tech.contact = length(document, "contact.size");
    tech.contact_pitch = length(document, "contact.pitch");
    tech.contact_activ = length(document, "contact.activ_enclosure");
    tech.contact_m1_endcap = length(document, "contact.metal1_endcap");

    tech.via1 = length(document, "via1.size");

    tech.island_side = length(document, "island.side_keepout");
    tech.skirt_width = length(document, "island.skirt_width");
    tech.island_top = length(document, "island.top");
    tech.island_bottom = length(document, "island.bottom");
    tech.island_margin = length(document, "island.column_margin");
    tech.island_ring = length(document, "island.ring_width");
    tech.island_enclosure = length(document, "island.ring_enclosure");
    tech.island_pmos_bottom = length(document, "island.pmos_bottom");
    tech.island_pmos_top = length(document, "island.pmos_top");
    tech.island_gate_track = count(document, "island.gate_track");
    tech.band_bottom = length(document, "island.band_bottom");
    tech.ptap_column = count(document, "island.ptap_column");
    tech.ptap_track = count(document, "island.ptap_track");
    tech.ptap_bottom_track = count(document, "island.ptap_bottom_track");
    tech.ptap_pad_pitch = count(document, "island.ptap_pad_pitch");
    tech.island_nmos_bottom = length(document, "island.nmos_bottom");
    tech.ptap_width = length(document, "island.ptap_width");

    tech.short_island.bottom = length(document, "short_island.bottom");
    tech.short_island.gate_track = count(document, "short_island.gate_track");
    tech.short_island.pmos_bottom = length(document, "short_island.pmos_bottom");
    tech.short_island.pmos_top = length(document, "short_island.pmos_top");
    tech.short_nmos_top = length(document, "short_island.nmos_top");

    tech.mixed_gap = length(document, "mixed.gap");
    tech.core_margin = length(document, "mixed.core_margin");
    tech.core_psd_margin = length(document, "mixed.psd_margin");
    tech.core_ptap_offset = count(document, "mixed.ptap_offset");
    tech.bottom_end = length(document, "mixed.bottom_end");

    tech.tvdd_track = count(document, "supply_tracks.TVDD");
    tech.tvss_track = count(document, "supply_tracks.TVSS");

    const auto& rules = lookup(document, "kit_rules");
    if (!rules.is_object())
        throw TemplateError("template: key 'kit_rules' is not an object");
    for (const auto& [name, entry] : rules.items())
        tech.rules[name] = length(document, "kit_rules." + name);

    const auto& layers = lookup(document, "layers");
    if (!layers.is_object())
        throw TemplateError("template: key 'layers' is not an object");
    for (const auto& [name, entry] : layers.items()) {
        if (!entry.is_array() || entry.size() != 2 || !entry[0].is_number_integer()
            || !entry[1].is_number_integer())
            throw TemplateError("template: layer '" + name + "' is not a pair of integers");
        tech.layers[name] = Layer{entry[0].get<int>(), entry[1].get<int>()};
    }
    for (const char* name : {"Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal1.pin",
                             "Metal1.text", "Via1", "Metal2", "Metal2.pin", "Metal2.text",
                             "prBoundary"})
        tech.layer(name);
    return tech;
}

Template load_template(const nlohmann::json& document)
{
    Template tech = parse_template(document);
    auto broken = check_template(tech);
    if (!broken.empty()) {
        std::string message = "template: rule " + broken.front().rule + " broken: "
                              + broken.front().detail;
        for (std::size_t i = 1; i < broken.size(); ++i)
            message += "; rule " + broken[i].rule + " broken: " + broken[i].detail;
        throw TemplateError(message);
    }
    return tech;
}

Template read_template(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw TemplateError("template: cannot read " + path);
    nlohmann::json document;
    try {
        in >> document;
    } catch (const nlohmann::json::exception& error) {
        throw TemplateError("template: " + path + " is not valid JSON: " + error.what());
    }
    return load_template(document);
}

std::vector<RuleBreak> check_template(const Template& t)
{
    std::vector<RuleBreak> broken;
    auto need = [&broken](bool holds, const std::string& rule, const std::string& detail) {
        if (!holds)
            broken.push_back({rule, detail});
    };
    auto at_least = [&need](Coord value, Coord limit, const std::string& rule,
                            const std::string& what) {
        need(value >= limit, rule, what + " is " + show(value) + " um, below " + show(limit) + " um");
    };
    auto at_most = [&need](Coord value, Coord limit, const std::string& rule,
                           const std::string& what) {
        need(value <= limit, rule, what + " is " + show(value) + " um, above " + show(limit) + " um");
    };

    // grid
    need(t.site_width == t.m2_pitch, "site_width",
         "site width " + show(t.site_width) + " um differs from the Metal2 pitch " + show(t.m2_pitch) + " um");
    need(t.site_height == t.m1_tracks * t.m1_pitch, "site_height",
         "site height " + show(t.site_height) + " um differs from " + std::to_string(t.m1_tracks)
             + " Metal1 tracks of " + show(t.m1_pitch) + " um");
    need(2 * t.m1_first == t.m1_pitch, "metal1_offset",
         "first Metal1 track at " + show(t.m1_first) + " um is not half the pitch, so N and FS rows would not share tracks");
    need(2 * t.m2_first == t.m2_pitch, "metal2_offset",
         "first Metal2 track at " + show(t.m2_first) + " um is not half the pitch, so mirrored cells would not share tracks");

    // rails
    need(t.vss_track == 0 && t.vdd_track == t.m1_tracks - 1, "rail_tracks",
         "rails must lie on the first and last Metal1 track");
    at_most(t.track_y(t.vss_track), t.rail_width / 2, "rail_tracks", "VSS track distance from the bottom edge");
    at_most(t.site_height - t.track_y(t.vdd_track), t.rail_width / 2, "rail_tracks",
            "VDD track distance from the top edge");

    // signal pin tracks
    need(t.pin_first > t.vss_track && t.pin_last < t.vdd_track && t.pin_first <= t.pin_last, "pin_tracks",
         "pin tracks must lie between the rail tracks");
    const Coord m1_height = std::max(t.m1_wire, t.m1_pad_y);
    at_least(t.track_y(t.pin_first) - m1_height / 2 - t.rail_width / 2, t.rule("metal1_wide_spacing"),
             "rail_clearance", "space from the first pin track to the VSS rail");
    at_least(t.site_height - t.rail_width / 2 - t.track_y(t.pin_last) - m1_height / 2,
             t.rule("metal1_wide_spacing"), "rail_clearance", "space from the last pin track to the VDD rail");
    need(t.pin_metal2_tracks >= 2, "pin_reach", "a pin must reach at least two Metal2 tracks");

    // metal1 and metal2 grid spacing
    at_least(t.m1_wire, t.rule("metal1_width"), "metal1_width", "Metal1 wire width");
    at_least(t.m2_wire, t.rule("metal2_width"), "metal2_width", "Metal2 wire width");
    at_least(t.m1_pitch - m1_height, t.rule("metal1_spacing"), "metal1_pitch", "space between Metal1 tracks");
    const Coord m1_width = std::max(t.m1_wire, t.m1_pad_x);
    at_least(t.m2_pitch - m1_width, t.rule("metal1_spacing"), "metal1_columns",
             "space between Metal1 pads on neighbouring columns");
    const Coord m2_width = std::max(t.m2_wire, t.m2_pad_x);
    at_least(t.m2_pitch - m2_width, t.rule("metal2_spacing"), "metal2_pitch", "space between Metal2 tracks");

    // via pads
    at_least(std::min(t.m1_pad_x, t.m1_pad_y) - t.via1, 2 * t.rule("metal1_enclosure_via1"), "via1_metal1",
             "Metal1 pad less Via1");
    at_least(std::max(t.m1_pad_x, t.m1_pad_y) - t.via1, 2 * t.rule("metal1_endcap_via1"), "via1_metal1",
             "Metal1 pad length less Via1");
    at_least(std::min(t.m2_pad_x, t.m2_pad_y) - t.via1, 2 * t.rule("metal2_enclosure_via1"), "via1_metal2",
             "Metal2 pad less Via1");
    at_least(std::max(t.m2_pad_x, t.m2_pad_y) - t.via1, 2 * t.rule("metal2_endcap_via1"), "via1_metal2",
             "Metal2 pad length less Via1");
    need(static_cast<double>(t.m2_wire) * static_cast<double>(t.m1_pitch + t.m2_pad_y)
             >= static_cast<double>(t.rule("metal2_min_area")) * 1000.0,
         "metal2_jog_area", "a Metal2 jog of one track is below the kit's least Metal2 area");

    // edge keep-outs, half the kit's spacing so that any two cells abut
    at_least(2 * t.keepout_m1, t.rule("metal1_spacing"), "keepout_metal1", "twice the Metal1 keep-out");
    at_least(2 * t.keepout_m2, t.rule("metal2_spacing"), "keepout_metal2", "twice the Metal2 keep-out");
    at_least(2 * t.keepout_activ, t.rule("activ_spacing"), "keepout_activ", "twice the Activ keep-out");
    at_least(t.m2_first - m1_width / 2, t.keepout_m1, "edge_column", "Metal1 pad on the edge column to the cell edge");
    at_least(t.m2_first - m2_width / 2, t.keepout_m2, "edge_column", "Metal2 on the edge column to the cell edge");

    // wells and implants
    // the kit derives nBuLay from NWell that is 2.99 wide both ways; the NWell of one row stays lower than that,
    // so that nBuLay forms only where two rows of VDD-tied cells face each other and never meets another piece
    // across a corner beside an island (NBL.b)
    const Coord nwell_height = t.site_height + t.nwell_overhang - t.nwell_bottom;
    need(nwell_height < t.rule("nwell_nbulay_width"), "nwell_nbulay",
         "NWell height " + show(nwell_height) + " um is not below " + show(t.rule("nwell_nbulay_width"))
             + " um, so the kit derives nBuLay under one row");
    at_least(t.nwell_overhang - t.ntap_height / 2, t.rule("nwell_enclosure_ntap"), "nwell_overhang",
             "NWell past the ntap");
    at_least(t.psd_tie_top - t.ptap_height / 2, t.rule("psd_enclosure_pactiv_pwell"), "psd_tie",
             "pSD past the ptap");
    at_least(-t.psd_tie_bottom - t.ptap_height / 2, t.rule("psd_enclosure_pactiv_pwell"), "psd_tie",
             "pSD below the ptap");
    at_least(t.psd_tie_top - t.psd_tie_bottom, t.rule("psd_width"), "psd_tie", "pSD tie band height");
    at_most(t.psd_pmos_top, t.site_height - t.ntap_height / 2 - t.rule("psd_space_ntap"), "psd_ntap",
            "top of the PMOS pSD band");
    at_least(t.psd_side + t.keepout_activ, t.rule("psd_enclosure_pactiv_nwell"), "psd_side",
             "pSD past a P+ Activ at the keep-out");

    for (const auto& [name, region] : t.devices) {
        need(region.bottom < region.top, "device_region", name + " region is empty");
        if (region.type == 'p') {
            at_least(region.bottom - t.nwell_bottom, t.rule("nwell_enclosure_pactiv"), "pmos_region",
                     name + " bottom above the NWell edge");
            at_least(region.bottom - t.psd_pmos_bottom, t.rule("psd_enclosure_pgate"), "pmos_region",
                     name + " bottom above the pSD band edge");
            at_least(t.psd_pmos_top - region.top, t.rule("psd_enclosure_pgate"), "pmos_region",
                     name + " top below the pSD band edge");
        } else {
            at_least(t.nwell_bottom - region.top, t.rule("nwell_space_nactiv"), "nmos_region",
                     name + " top below the NWell edge");
            at_least(t.psd_pmos_bottom - region.top, t.rule("psd_space_ngate"), "nmos_region",
                     name + " top below the PMOS pSD band");
            at_least(region.bottom - t.psd_tie_top, t.rule("psd_space_ngate"), "nmos_region",
                     name + " bottom above the tie pSD band");
        }
    }

    // gates and contacts
    at_least(t.poly_width, t.rule("gatpoly_width"), "gate_poly", "poly width");
    at_least(t.poly_endcap, t.rule("gatpoly_endcap"), "gate_endcap", "poly end cap");
    at_least(t.pad_to_activ - t.contact / 2, t.rule("poly_contact_to_activ"), "gate_pad",
             "gate contact to Activ");
    at_least(t.poly_pad - t.contact, 2 * t.contact_activ, "gate_pad", "poly pad less contact");
    at_least(t.m2_pitch - t.contact / 2 - t.poly_width / 2, t.rule("contact_to_gate"), "contact_gate",
             "diffusion contact to gate poly on the next column");
    at_least(2 * t.m2_pitch - t.poly_pad, t.rule("gatpoly_spacing"), "gate_pad",
             "space between poly pads two columns apart");

    // always-on islands
    at_least(t.skirt_width, t.rule("nwell_width"), "island_skirt", "NWell skirt at the side edges");
    at_least(t.skirt_width + t.keepout_activ, t.rule("nwell_enclosure_pactiv"), "island_skirt",
             "NWell skirt past a neighbour's PMOS at the keep-out");
    at_least(t.island_side - t.skirt_width, t.rule("nwell_space_different_net"), "island_side",
             "space from the island to the NWell skirt");
    at_most(t.island_top, t.site_height - t.nwell_overhang - t.rule("nwell_space_different_net"), "island_top",
            "island top");
    need(t.island_bottom < t.island_top, "island_bottom", "island is empty");
    at_least(2 * t.island_bottom, t.rule("nwell_space_different_net"), "island_across",
             "space between the islands of two cells that share a VSS rail");
    at_least(t.island_bottom - t.ptap_height / 2, t.rule("nwell_space_ptap"), "island_across",
             "island bottom above the ptap under the VSS rail");

    // ntap ring of the island, its bottom on a Metal1 track, its contact under a Via1 pad on its column
    at_least(t.island_enclosure, t.rule("nwell_enclosure_ntap"), "island_ring", "NWell past the ntap ring");
    at_least(t.island_ring, t.contact + 2 * t.contact_activ, "island_ring", "ntap ring width");
    need((t.ring_bottom_centre() - t.m1_first) % t.m1_pitch == 0, "island_ring",
         "the bottom of the ntap ring at " + show(t.ring_bottom_centre()) + " um is not on a Metal1 track");
    const Coord offset = t.island_ring / 2 - (t.island_margin - t.island_enclosure);
    at_most(offset < 0 ? -offset : offset, (t.m1_pad_x - t.contact) / 2, "island_via",
            "ring contact offset from its column");

    // island gates below the PMOS, clear of the ring
    const Coord gate_y = t.track_y(t.island_gate_track);
    at_least(t.island_pmos_bottom - gate_y, t.pad_to_activ, "island_gate", "island PMOS above its gate contact");
    at_least(gate_y - t.poly_pad / 2 - t.ring_inner_bottom(), t.rule("gatpoly_space_activ"), "island_gate",
             "island gate pad above the ntap ring");
    at_least(gate_y - t.ring_bottom_centre() - std::max(t.m1_pad_y, t.m1_wire), t.rule("metal1_spacing"),
             "island_gate", "island gate Metal1 above the ring's Metal1");
    at_least(t.island_pmos_bottom - t.rule("psd_enclosure_pgate") - t.ring_inner_bottom(), t.rule("psd_space_ntap"),
             "island_gate", "island pSD above the ntap ring");

    // island PMOS below the ring
    need(t.island_pmos_bottom < t.island_pmos_top, "island_pmos", "island PMOS region is empty");
    at_least(t.ring_inner_top() - t.island_pmos_top, t.rule("psd_enclosure_pgate") + t.rule("psd_space_ntap"),
             "island_pmos", "space from the island PMOS to the ntap ring");
    at_least(t.ring_inner_top() - t.island_pmos_top - t.poly_endcap, t.rule("gatpoly_space_activ"), "island_pmos",
             "island gate end cap below the ntap ring");

    // NWell band under the VDD rail, clear of the island
    at_least(t.band_bottom - t.island_top, t.rule("nwell_space_different_net"), "island_band",
             "space from the island to the NWell band");
    at_most(t.band_bottom, t.site_height - t.ntap_height / 2 - t.rule("nwell_enclosure_ntap"), "island_band",
            "bottom of the NWell band");

    // outer ptap ring in the borders
    at_least(t.ptap_width, t.contact + 2 * t.contact_activ, "island_ptap", "ptap ring width");
    const Coord ptap_y = t.track_y(t.ptap_track);
    at_least(ptap_y - t.ptap_width / 2 - t.island_top, t.rule("nwell_space_ptap"), "island_ptap",
             "ptap ring above the island");
    at_least(t.band_bottom - ptap_y - t.ptap_width / 2, t.rule("nwell_space_ptap"), "island_ptap",
             "ptap ring below the NWell band");
    at_least(t.column_x(t.ptap_column) - t.ptap_width / 2 - t.skirt_width, t.rule("nwell_space_ptap"), "island_ptap",
             "ptap ring from the NWell skirt");
    at_least(t.island_side - t.column_x(t.ptap_column) - t.ptap_width / 2, t.rule("nwell_space_ptap"),
             "island_ptap", "ptap ring from the island");

    // ptap ring on TVSS: its bottom above the VSS rail, the NMOS clear of its pSD, contacts within LU.d1
    const Coord bottom_y = t.track_y(t.ptap_bottom_track);
    at_least(bottom_y - t.ptap_width / 2 - t.rail_width / 2, t.rule("activ_spacing"), "island_ptap_bottom",
             "ptap ring bottom above the VSS rail");
    at_least(t.island_bottom - bottom_y - t.ptap_width / 2, t.rule("nwell_space_ptap"), "island_ptap_bottom",
             "island above the ptap ring bottom");
    at_least(t.island_nmos_bottom - bottom_y - t.ptap_width / 2 - t.rule("psd_enclosure_pactiv_pwell"),
             t.rule("psd_space_ngate"), "island_ptap_bottom", "island NMOS above the ptap ring's pSD");
    need(t.ptap_pad_pitch >= 1 && t.ptap_pad_pitch * t.m2_pitch <= 2 * t.rule("tie_reach"), "island_ptap_bottom",
         "ptap ring pads " + std::to_string(t.ptap_pad_pitch) + " columns apart leave the ring farther than "
             + show(t.rule("tie_reach")) + " um from a contact (LU.d1)");
    for (const auto& [name, region] : t.devices)
        if (region.type == 'n')
            at_most(t.island_nmos_bottom, region.top, "island_ptap_bottom", "island NMOS region bottom");

    // short island: the full island's ring, gate and PMOS rules at its own numbers
    const IslandForm& low = t.short_island;
    const Coord short_ring = t.ring_bottom_centre(low);
    const Coord short_inner = t.ring_inner_bottom(low);
    need(low.bottom < t.island_top, "short_island_ring", "short island is empty");
    need((short_ring - t.m1_first) % t.m1_pitch == 0, "short_island_ring",
         "the bottom of the short island's ntap ring at " + show(short_ring) + " um is not on a Metal1 track");
    const Coord short_gate = t.track_y(low.gate_track);
    at_least(low.pmos_bottom - short_gate, t.pad_to_activ, "short_island_gate", "short island PMOS above its gate contact");
    at_least(short_gate - t.poly_pad / 2 - short_inner, t.rule("gatpoly_space_activ"), "short_island_gate",
             "short island gate pad above the ntap ring");
    at_least(short_gate - short_ring - std::max(t.m1_pad_y, t.m1_wire), t.rule("metal1_spacing"), "short_island_gate",
             "short island gate Metal1 above the ring's Metal1");
    at_least(low.pmos_bottom - t.rule("psd_enclosure_pgate") - short_inner, t.rule("psd_space_ntap"), "short_island_gate",
             "short island pSD above the ntap ring");
    need(low.pmos_bottom < low.pmos_top, "short_island_pmos", "short island PMOS region is empty");
    at_least(t.ring_inner_top() - low.pmos_top, t.rule("psd_enclosure_pgate") + t.rule("psd_space_ntap"),
             "short_island_pmos", "space from the short island PMOS to the ntap ring");
    at_least(t.ring_inner_top() - low.pmos_top - t.poly_endcap, t.rule("gatpoly_space_activ"), "short_island_pmos",
             "short island gate end cap below the ntap ring");

    // a finger narrower than a contact takes a contact pad that reaches above the gate, where pSD.c applies, not pSD.i
    const Coord pad_top = low.pmos_bottom + t.contact + 2 * t.contact_activ;
    at_least(t.ring_inner_top() - pad_top, t.rule("psd_enclosure_pactiv_nwell") + t.rule("psd_space_ntap"),
             "short_island_pad", "space from the short island's contact pad to the ntap ring");
    at_least(t.ring_inner_top() - pad_top, t.rule("activ_spacing"), "short_island_pad",
             "Activ space from the short island's contact pad to the ntap ring");

    // NMOS under the short island, their gate contacts below its ring
    at_least(low.bottom - t.short_nmos_top, t.rule("nwell_space_nactiv"), "short_island_nmos",
             "space from the NMOS region to the short island above it");
    at_least(t.short_nmos_top - t.island_nmos_bottom, t.contact + 2 * t.contact_activ, "short_island_nmos",
             "NMOS region under the short island");
    int nmos_track = t.pin_first;
    while (nmos_track < t.pin_last && t.track_y(nmos_track) - t.short_nmos_top < t.pad_to_activ)
        ++nmos_track;
    const Coord nmos_gate = t.track_y(nmos_track);
    at_least(low.bottom + t.island_enclosure - nmos_gate - t.poly_pad / 2, t.rule("gatpoly_space_activ"),
             "short_island_nmos_gate", "NMOS gate pad below the short island's ntap ring");
    at_least(short_ring - nmos_gate - std::max(t.m1_pad_y, t.m1_wire), t.rule("metal1_spacing"),
             "short_island_nmos_gate", "NMOS gate Metal1 below the short island ring's Metal1");

    // mixed cells: the core NWell right of the islands, the ptap ring's right side in the PWell between them
    const Coord reach = t.contact / 2 + t.contact_activ;
    const Coord ptap_pitch = t.core_ptap_offset * t.m2_pitch;
    at_least(t.mixed_gap, t.rule("nwell_space_different_net"), "mixed_gap", "space from an island to the core NWell");
    at_least(t.core_margin - reach, t.rule("nwell_enclosure_pactiv"), "mixed_core",
             "core NWell past a PMOS on the core's first column");
    at_least(t.core_psd_margin - reach, t.rule("psd_enclosure_pactiv_nwell"), "mixed_psd",
             "core pSD band past a PMOS on the core's first column");
    at_least(ptap_pitch - t.ptap_width / 2 - t.rule("psd_enclosure_pactiv_pwell") - t.core_psd_margin,
             t.rule("psd_spacing"), "mixed_psd", "space from the ptap ring's pSD to the core pSD band");
    at_least(ptap_pitch - t.ptap_width / 2 - t.core_margin, t.rule("nwell_space_ptap"), "mixed_ptap",
             "ptap ring from the core NWell");
    at_least(t.mixed_gap - (ptap_pitch - t.core_margin) - t.ptap_width / 2, t.rule("nwell_space_ptap"), "mixed_ptap",
             "ptap ring from an island at the gap");
    at_least(ptap_pitch - t.ptap_width / 2 - t.rule("psd_enclosure_pactiv_pwell") - reach, t.rule("psd_space_nactiv"),
             "mixed_ptap", "space from the ptap ring's pSD to an NMOS on the core's first column");
    at_least(t.bottom_end, t.keepout_activ, "mixed_bottom_end", "end of the ptap ring's bottom side");
    at_least(2 * (t.bottom_end - t.rule("psd_enclosure_pactiv_pwell")), t.rule("psd_spacing"), "mixed_bottom_end",
             "space between the pSD of the bottom sides of two mirrored cells");

    // TVDD over the ring of an island at its keep-out, TVSS over the ptap ring
    need(t.tvdd_track >= 0 && t.tvss_track >= 0 && t.tvdd_track != t.tvss_track, "supply_tracks",
         "TVDD and TVSS need two distinct Metal2 columns");
    at_least(t.column_x(t.tvdd_track) - t.island_margin, t.island_side, "supply_tracks",
             "left edge of an island on the TVDD column");
    need(t.tvss_track == t.ptap_column, "supply_tracks", "the TVSS column is not the ptap ring's column");

    return broken;
}

} // namespace zarth
