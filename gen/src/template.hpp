#pragma once

#include "geometry.hpp"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace zarth {

struct TemplateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DeviceRegion {
    std::string name;
    char type = 'n';
    Coord bottom = 0;
    Coord top = 0;
};

// the NWell and PMOS region of one island form, by the rows of its ntap ring
struct IslandForm {
    Coord bottom = 0;
    Coord pmos_bottom = 0;
    Coord pmos_top = 0;
    int gate_track = 0;
};

struct Template {
    std::string kit;

    std::string site_name;
    std::string site_class;
    std::string site_symmetry;
    Coord site_width = 0;
    Coord site_height = 0;

    Coord m1_first = 0;
    Coord m1_pitch = 0;
    int m1_tracks = 0;
    Coord m1_wire = 0;
    Coord m1_pad_x = 0;
    Coord m1_pad_y = 0;

    Coord m2_first = 0;
    Coord m2_pitch = 0;
    Coord m2_wire = 0;
    Coord m2_pad_x = 0;
    Coord m2_pad_y = 0;

    Coord rail_width = 0;
    int vss_track = 0;
    int vdd_track = 0;

    int pin_first = 0;
    int pin_last = 0;
    int pin_metal2_tracks = 0;

    Coord keepout_m1 = 0;
    Coord keepout_m2 = 0;
    Coord keepout_activ = 0;

    Coord nwell_bottom = 0;
    Coord nwell_overhang = 0;

    Coord ptap_height = 0;
    Coord ntap_height = 0;
    Coord end_inset = 0;
    int end_contact_rows = 0;

    Coord psd_tie_bottom = 0;
    Coord psd_tie_top = 0;
    Coord psd_pmos_bottom = 0;
    Coord psd_pmos_top = 0;
    Coord psd_side = 0;

    std::map<std::string, DeviceRegion> devices;

    Coord poly_width = 0;
    Coord poly_pad = 0;
    Coord poly_endcap = 0;
    Coord pad_to_activ = 0;

    Coord contact = 0;
    Coord contact_pitch = 0;
    Coord contact_activ = 0;
    Coord contact_m1_endcap = 0;

    Coord via1 = 0;

    Coord island_side = 0;
    Coord skirt_width = 0;
    Coord island_top = 0;
    Coord island_bottom = 0;
    Coord island_margin = 0;
    Coord island_ring = 0;
    Coord island_enclosure = 0;
    Coord island_pmos_bottom = 0;
    Coord island_pmos_top = 0;
    int island_gate_track = 0;
    Coord band_bottom = 0;
    int ptap_column = 0;
    int ptap_track = 0;
    int ptap_bottom_track = 0;
    int ptap_pad_pitch = 0;
    Coord island_nmos_bottom = 0;
    Coord ptap_width = 0;

    IslandForm short_island;
    Coord short_nmos_top = 0;

    Coord mixed_gap = 0;
    Coord core_margin = 0;
    Coord core_psd_margin = 0;
    int core_ptap_offset = 0;
    Coord bottom_end = 0;

    int tvdd_track = 0;
    int tvss_track = 0;

    std::map<std::string, Coord> rules;
    std::map<std::string, Layer> layers;

    Coord track_y(int track) const { return m1_first + track * m1_pitch; }
    Coord ring_inner_bottom() const { return island_bottom + island_enclosure + island_ring; }
    Coord ring_bottom_centre() const { return island_bottom + island_enclosure + island_ring / 2; }
    Coord ring_inner_top() const { return island_top - island_enclosure - island_ring; }
    Coord column_x(int column) const { return m2_first + column * m2_pitch; }
    IslandForm island_form(bool is_short) const
    {
        return is_short ? short_island : IslandForm{island_bottom, island_pmos_bottom, island_pmos_top, island_gate_track};
    }
    Coord ring_inner_bottom(const IslandForm& form) const { return form.bottom + island_enclosure + island_ring; }
    Coord ring_bottom_centre(const IslandForm& form) const { return form.bottom + island_enclosure + island_ring / 2; }
    Coord rule(const std::string& name) const;
    Layer layer(const std::string& name) const;
};

// reads without checking the rules; throws TemplateError naming the key
Template parse_template(const nlohmann::json& document);

// reads and checks; throws TemplateError naming the key or the broken rule
Template load_template(const nlohmann::json& document);
Template read_template(const std::string& path);

struct RuleBreak {
    std::string rule;
    std::string detail;
};

std::vector<RuleBreak> check_template(const Template& tech);

} // namespace zarth
