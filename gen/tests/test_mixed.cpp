#include "cell.hpp"
#include "stick.hpp"
#include "template.hpp"

#include "refusals.hpp"

#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <fstream>

namespace {

const std::string root = ZARTH_ROOT;
const std::string cases = root + "/tests/cases/mixed";

const zarth::Template& tech()
{
    static const zarth::Template loaded = zarth::read_template(root + "/tech/template.json");
    return loaded;
}

const zarth::Cell& mixed()
{
    static const zarth::Cell cell = zarth::build_cell(zarth::read_stick(cases + "/zarth_mixed_inv.stick", tech()), tech());
    return cell;
}

std::vector<zarth::Rect> on(const zarth::Cell& cell, const std::string& layer, const std::string& net = "*")
{
    std::vector<zarth::Rect> boxes;
    for (const auto& shape : cell.layout.shapes)
        if (shape.layer == tech().layer(layer) && (net == "*" || shape.net == net))
            boxes.push_back(shape.box);
    return boxes;
}

bool has(const std::vector<zarth::Rect>& boxes, const zarth::Rect& box)
{
    return std::find(boxes.begin(), boxes.end(), box) != boxes.end();
}

} // namespace

TEST_CASE("a bad mixed cell is refused with its file, line and item", "[mixed]")
{
    check_refusals<zarth::CellError>(cases, 8, [](const std::string& path) {
        zarth::build_cell(zarth::read_stick(path, tech()), tech());
    });
}

TEST_CASE("the mixed test cell is drawn by the mixed well plan", "[mixed]")
{
    const auto& t = tech();
    const auto& cell = mixed();
    const zarth::Coord top = t.site_height + t.nwell_overhang;
    const auto wells = on(cell, "NWell");

    // short island, band, left skirt and core NWell; no skirt on the right
    REQUIRE(wells.size() == 4);
    const zarth::Rect island{t.column_x(6) - t.island_margin, t.short_island.bottom, t.column_x(12) + t.island_margin,
                             t.island_top};
    const zarth::Rect core{t.column_x(18) - t.core_margin, t.nwell_bottom, cell.width, top};
    CHECK(has(wells, island));
    CHECK(has(wells, core));
    CHECK(has(wells, {0, t.band_bottom, cell.width, top}));
    CHECK(has(wells, {0, t.nwell_bottom, t.skirt_width, t.band_bottom}));
    CHECK(core.x1 - island.x2 >= t.mixed_gap);

    // no Activ under the VSS rail; the TVSS ring's bottom side runs under the core to the right end
    const auto activ = on(cell, "Activ");
    for (const auto& box : activ)
        CHECK(box.y1 > t.rail_width / 2);
    const zarth::Coord ring_y = t.track_y(t.ptap_bottom_track);
    CHECK(has(activ, {t.column_x(2) - t.ptap_width / 2, ring_y - t.ptap_width / 2, cell.width - t.bottom_end,
                      ring_y + t.ptap_width / 2}));
    const zarth::Coord side = t.column_x(18 - t.core_ptap_offset);
    CHECK(has(activ, {side - t.ptap_width / 2, ring_y - t.ptap_width / 2, side + t.ptap_width / 2,
                      t.track_y(t.ptap_track) + t.ptap_width / 2}));

    // island NMOS under the island by NW.d, island PMOS with two contact pads, core PMOS as in a logic cell
    const zarth::Coord reach = t.contact / 2 + t.contact_activ;
    const zarth::Coord pad = t.contact + 2 * t.contact_activ;
    CHECK(has(activ, {t.column_x(8) - reach, t.island_nmos_bottom, t.column_x(10) + reach, t.island_nmos_bottom + 440}));
    CHECK(island.y1 - (t.island_nmos_bottom + 440) >= t.rule("nwell_space_nactiv"));
    const zarth::Coord channel = t.short_island.pmos_bottom;
    CHECK(has(activ, {t.column_x(8) - reach, channel, t.column_x(10) + reach, channel + 230}));
    CHECK(has(activ, {t.column_x(8) - reach, channel, t.column_x(8) + reach, channel + pad}));
    CHECK(has(activ, {t.column_x(10) - reach, channel, t.column_x(10) + reach, channel + pad}));
    const zarth::Coord pmos_top = t.devices.at("sg13_lv_pmos").top;
    CHECK(has(activ, {t.column_x(18) - reach, pmos_top - 1120, cell.width - t.keepout_activ, pmos_top}));
    CHECK(pmos_top - 1120 - core.y1 >= t.rule("nwell_enclosure_pactiv"));

    // split gates in the island column, one poly line in the core column
    int island_poly = 0;
    int core_poly = 0;
    for (const auto& poly : on(cell, "GatPoly")) {
        if (poly.width() != t.poly_width)
            continue;
        island_poly += poly.x1 + t.poly_width / 2 == t.column_x(9);
        core_poly += poly.x1 + t.poly_width / 2 == t.column_x(19);
    }
    CHECK(island_poly == 2);
    CHECK(core_poly == 1);

    // the island's gate pads on their tracks, below and above the ring's bottom side
    const auto pads = on(cell, "GatPoly");
    const zarth::Coord half = t.poly_pad / 2;
    CHECK(has(pads, {t.column_x(9) - half, t.track_y(4) - half, t.column_x(9) + half, t.track_y(4) + half}));
    CHECK(has(pads, {t.column_x(9) - half, t.track_y(t.short_island.gate_track) - half, t.column_x(9) + half,
                     t.track_y(t.short_island.gate_track) + half}));
}

TEST_CASE("a mixed cell's NMOS may lie beside a short island as beside a full one", "[mixed]")
{
    std::ifstream in(cases + "/zarth_mixed_inv.stick");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    // four more sites between the island and the core, and the island's NMOS moved there
    const std::vector<std::pair<std::string, std::string>> changes = {
        {"sites 21", "sites 25"},
        {"core columns=18-20", "core columns=22-24"},
        {"sg13_lv_nmos w=0.44 at=8", "sg13_lv_nmos w=0.74 at=14"},
        {"w=1.12 at=18", "w=1.12 at=22"},
        {"w=0.74 at=18", "w=0.74 at=22"},
        {"gate 19 track=6", "gate 23 track=6"},
        {"track=6 columns=18-19", "track=6 columns=22-23"},
        {"track=8 columns=19-20", "track=8 columns=23-24"},
    };
    for (const auto& [from, to] : changes) {
        INFO(from);
        REQUIRE(text.find(from) != std::string::npos);
        text.replace(text.find(from), from.size(), to);
    }
    const auto cell = zarth::build_cell(zarth::parse_stick(text, "beside.stick", tech()), tech());
    const zarth::Coord reach = tech().contact / 2 + tech().contact_activ;
    CHECK(has(on(cell, "Activ"), {tech().column_x(14) - reach, tech().island_nmos_bottom, tech().column_x(16) + reach,
                                  tech().island_nmos_bottom + 740}));
}
