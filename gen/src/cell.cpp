#include "cell.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace zarth {

namespace {

// the kit's drawing grid
constexpr Coord grid = 5;

std::string show(Coord value)
{
    std::ostringstream out;
    out << to_um(value);
    return out.str();
}

Coord snap(Coord value)
{
    Coord rest = ((value % grid) + grid) % grid;
    return value - rest;
}

class Builder {
public:
    Builder(const Stick& stick, const Template& tech, const CellHardening* hardening, Coord spacing)
        : stick_(stick), tech_(tech), width_(stick.sites * tech.site_width), height_(tech.site_height),
          hardening_(hardening), spacing_(spacing)
    {
    }

    Cell build(RouteCosts costs)
    {
        layout_.name = stick_.cell;
        add("prBoundary", {0, 0, width_, height_});
        rails();
        supply_tracks();
        wells();
        if (stick_.ties == Ties::strip)
            strip_ties();
        else
            end_ties();
        for (const auto& island : stick_.islands)
            island_ring(island);
        if (!stick_.islands.empty())
            ptap_ring();
        devices();
        if (hardening_) {
            storage();
            redundant_pairs();
        }
        gates();
        pins();
        route(costs);

        Cell cell;
        cell.stick = stick_;
        cell.layout = layout_;
        cell.width = width_;
        cell.height = height_;
        return cell;
    }

private:
    [[noreturn]] void fail(int line, const std::string& item, const std::string& message) const
    {
        throw CellError(stick_.path + ":" + std::to_string(line) + ": " + item + ": " + message);
    }

    void add(const std::string& layer, const Rect& box, const std::string& net = "")
    {
        layout_.shapes.push_back({tech_.layer(layer), box, net});
    }

    void label(const std::string& layer, Coord x, Coord y, const std::string& text)
    {
        layout_.labels.push_back({tech_.layer(layer), x, y, text});
    }

    void contact(Coord x, Coord y)
    {
        Coord half = tech_.contact / 2;
        add("Cont", {x - half, y - half, x + half, y + half});
    }

    void terminal(const std::string& net, std::vector<GridNode> nodes)
    {
        if (!nodes.empty())
            terminals_[net].push_back(std::move(nodes));
    }

    void rails()
    {
        Coord half = tech_.rail_width / 2;
        Rect vss{0, -half, width_, half};
        Rect vdd{0, height_ - half, width_, height_ + half};
        add("Metal1", vss, "VSS");
        add("Metal1.pin", vss, "VSS");
        add("Metal1", vdd, "VDD");
        add("Metal1.pin", vdd, "VDD");
        label("Metal1.text", width_ / 2, 0, "VSS");
        label("Metal1.text", width_ / 2, height_, "VDD");

        std::vector<GridNode> bottom, top;
        for (int column = 0; column < stick_.sites; ++column) {
            bottom.push_back({column, tech_.vss_track, metal1});
            top.push_back({column, tech_.vdd_track, metal1});
        }
        terminal("VSS", bottom);
        terminal("VDD", top);
    }

    // metal2 tracks of the always-on supplies, over the full cell height
    void supply_tracks()
    {
        for (const auto& port : stick_.ports) {
            if (port.name != "TVDD" && port.name != "TVSS")
                continue;
            const int column = port.name == "TVDD" ? tech_.tvdd_track : tech_.tvss_track;
            if (column >= stick_.sites)
                fail(0, port.name, "the cell is too narrow for the " + port.name + " track");
            const Coord x = tech_.column_x(column);
            const Rect track{x - tech_.m2_wire / 2, tech_.keepout_m2, x + tech_.m2_wire / 2, height_ - tech_.keepout_m2};
            add("Metal2", track, port.name);
            add("Metal2.pin", track, port.name);
            label("Metal2.text", x, height_ / 2, port.name);
            std::vector<GridNode> nodes;
            for (int t = 0; t < tech_.m1_tracks; ++t)
                nodes.push_back({column, t, metal2});
            terminal(port.name, nodes);
        }
    }

    void wells()
    {
        if (stick_.islands.empty()) {
            add("NWell", {0, tech_.nwell_bottom, width_, height_ + tech_.nwell_overhang});
            return;
        }
        const CorePlace* core = stick_.core();
        if (core && !stick_.port("TVSS"))
            fail(core->line, "TVSS", "a mixed cell ties its substrate to TVSS and needs that port");
        for (const auto& place : stick_.islands) {
            const Rect island = island_box(place);
            if (island.x1 < tech_.island_side || (!core && island.x2 > width_ - tech_.island_side))
                fail(place.line, place.text(), "the island comes within " + show(tech_.island_side) + " um of a side edge");
            if (core && core_left() - island.x2 < tech_.mixed_gap)
                fail(core->line, core->text(),
                     "the core NWell comes within " + show(tech_.mixed_gap) + " um of the island of line "
                         + std::to_string(place.line));
            add("NWell", island);
        }

        // band under the VDD rail and skirts at the side edges, on VDD, for the neighbours' ntap and PMOS
        add("NWell", {0, tech_.band_bottom, width_, height_ + tech_.nwell_overhang});
        add("NWell", {0, tech_.nwell_bottom, tech_.skirt_width, tech_.band_bottom});
        // the core NWell of a mixed cell reaches the right edge as a logic cell's does
        if (core)
            add("NWell", {core_left(), tech_.nwell_bottom, width_, height_ + tech_.nwell_overhang});
        else
            add("NWell", {width_ - tech_.skirt_width, tech_.nwell_bottom, width_, tech_.band_bottom});
    }

    // left edge of the core NWell of a mixed cell
    Coord core_left() const { return tech_.column_x(stick_.core()->first) - tech_.core_margin; }

    Rect island_box(const IslandPlace& place) const
    {
        return {tech_.column_x(place.first) - tech_.island_margin, tech_.island_form(place.is_short).bottom,
                tech_.column_x(place.last) + tech_.island_margin, tech_.island_top};
    }

    // inside edge of the ntap ring
    Rect ring_inside(const IslandPlace& place) const
    {
        const Coord ring = tech_.island_enclosure + tech_.island_ring;
        const Rect island = island_box(place);
        return {island.x1 + ring, island.y1 + ring, island.x2 - ring, island.y2 - ring};
    }

    // the island that holds a column, or none
    const IslandPlace* island_at(int first, int last) const
    {
        for (const auto& place : stick_.islands)
            if (first > place.first && last < place.last)
                return &place;
        return nullptr;
    }

    // ntap ring on TVDD, contacted on its sides and bottom; the top stays bare for the rail's wires
    void island_ring(const IslandPlace& place)
    {
        if (!stick_.port("TVDD"))
            fail(place.line, "TVDD", "an island cell needs the port TVDD");
        const Rect outer = island_box(place).grown(-tech_.island_enclosure);
        const Rect inner = ring_inside(place);
        const Rect left{outer.x1, outer.y1, inner.x1, outer.y2};
        const Rect right{inner.x2, outer.y1, outer.x2, outer.y2};
        const Rect bottom{outer.x1, outer.y1, outer.x2, inner.y1};
        const Rect top{outer.x1, inner.y2, outer.x2, outer.y2};
        for (const Rect& side : {left, right, bottom, top})
            add("Activ", side);

        const Coord half = tech_.contact / 2;
        const Coord y_low = outer.y1 + tech_.island_ring / 2;
        const Coord y_high = inner.y2 - tech_.contact_activ - half;
        const Coord x_left = (left.x1 + left.x2) / 2;
        const Coord x_right = (right.x1 + right.x2) / 2;
        Coord y_last = y_low;
        for (Coord y = y_low; y <= y_high; y += tech_.contact_pitch) {
            if (place.strap_left)
                contact(x_left, y);
            if (place.strap_right)
                contact(x_right, y);
            y_last = y;
        }
        const Coord x_low = x_left + (place.strap_left ? tech_.contact_pitch : 0);
        const Coord x_high = x_right - (place.strap_right ? tech_.contact_pitch : 0);
        for (Coord x = x_low; x <= x_high; x += tech_.contact_pitch)
            contact(x, y_low);

        // straps of track width, so that a wire along them never makes wide metal (M1.e)
        const Coord wire = tech_.m1_wire / 2;
        const Coord strap_top = y_last + half + tech_.contact_m1_endcap;
        const Coord cap = half + tech_.contact_m1_endcap;
        add("Metal1", {x_left - cap, y_low - wire, x_right + cap, y_low + wire}, "TVDD");
        for (const auto& [strapped, column, x] : {std::tuple{place.strap_left, place.first, x_left},
                                                   std::tuple{place.strap_right, place.last, x_right}}) {
            if (!strapped)
                continue;
            const Rect strap{x - wire, y_low - wire, x + wire, strap_top};
            add("Metal1", strap, "TVDD");
            std::vector<GridNode> nodes;
            for (int t = 0; t < tech_.m1_tracks; ++t) {
                const Coord y = tech_.track_y(t);
                if (y - tech_.m1_pad_y / 2 >= strap.y1 && y + tech_.m1_pad_y / 2 <= strap.y2)
                    nodes.push_back({column, t, metal1});
            }
            terminal("TVDD", nodes);
        }
        std::vector<GridNode> along;
        const int ring_track = static_cast<int>((y_low - tech_.m1_first) / tech_.m1_pitch);
        for (int column = place.first; column <= place.last; ++column)
            along.push_back({column, ring_track, metal1});
        terminal("TVDD", along);

        // the bare top side takes contacts under short pads where it runs far from a strapped side (LU.d).
        // A pad lies between two tracks, so every wire keeps the spacing from it, TVDD's too, to leave no notch
        const Coord y_top = (inner.y2 + outer.y2) / 2;
        const Coord pad = snap((tech_.rule("metal1_min_area") * 1000 + tech_.m1_wire - 1) / tech_.m1_wire / 2 + grid);
        const int reach = place.strap_right ? place.last - tech_.ptap_pad_pitch : place.last;
        for (int column = place.first + tech_.ptap_pad_pitch + 1; column < reach; column += tech_.ptap_pad_pitch) {
            const Coord x = tech_.column_x(column);
            contact(x, y_top);
            layout_.shapes.push_back({tech_.layer("Metal1"), {x - pad, y_top - wire, x + pad, y_top + wire}, "TVDD", true});
        }

        // pSD over the inside of the ring, clear of the ntap
        add("pSD", inner.grown(-tech_.rule("psd_space_ntap")));
    }

    // the ground that ties the substrate: TVSS where the cell has it, so never the VSS rail then
    std::string tie_net() const { return stick_.port("TVSS") ? "TVSS" : "VSS"; }

    // outer ptap ring in the borders, closed by the ptap under the VSS rail, or on TVSS by its own bottom side
    void ptap_ring()
    {
        const std::string net = tie_net();
        const bool own_bottom = net != "VSS";
        const int left_column = tech_.ptap_column;
        const CorePlace* core = stick_.core();
        const int right_column = ptap_right_column();
        const Coord half = tech_.ptap_width / 2;
        const Coord x_left = tech_.column_x(left_column);
        const Coord x_right = tech_.column_x(right_column);
        const Coord y_top = tech_.track_y(tech_.ptap_track);
        const Coord y_bottom = own_bottom ? tech_.track_y(tech_.ptap_bottom_track) : 0;
        const Coord margin = tech_.rule("psd_enclosure_pactiv_pwell");

        const Rect left{x_left - half, own_bottom ? y_bottom - half : -tech_.ptap_height / 2, x_left + half, y_top + half};
        const Rect right{x_right - half, left.y1, x_right + half, y_top + half};
        const Rect top{x_left - half, y_top - half, x_right + half, y_top + half};
        std::vector<Rect> sides{left, right, top};
        // in a mixed cell the bottom side runs on under the core to the right edge, as the core's substrate tie
        const Coord bottom_end = core ? width_ - tech_.bottom_end : x_right + half;
        if (own_bottom)
            sides.push_back({x_left - half, y_bottom - half, bottom_end, y_bottom + half});
        for (const Rect& side : sides) {
            add("Activ", side);
            add("pSD", side.grown(margin));
        }

        // the bottom side's pSD reaches the tie band of a neighbour under the VSS rail, to leave no pSD notch
        if (own_bottom)
            add("pSD", {x_left - half - margin, tech_.psd_tie_bottom, bottom_end + margin, y_bottom});

        // and at the right edge of a mixed cell it continues as a tie band, which merges with the neighbour's
        if (core)
            add("pSD", {x_left - half - margin, tech_.psd_tie_bottom, width_ + tech_.psd_side, tech_.psd_tie_top});

        const Coord first = own_bottom ? y_bottom : tech_.contact_pitch;
        for (Coord y = first; y <= y_top - tech_.contact_pitch; y += tech_.contact_pitch) {
            contact(x_left, y);
            contact(x_right, y);
        }
        for (Coord x = x_left + tech_.contact_pitch; x <= x_right - tech_.contact_pitch; x += tech_.contact_pitch)
            contact(x, y_top);
        contact(x_left, y_top);
        contact(x_right, y_top);

        const Coord wire = tech_.m1_wire / 2;
        const Coord cap = tech_.contact / 2 + tech_.contact_m1_endcap;
        const Rect left_strap{x_left - wire, own_bottom ? y_bottom - cap : 0, x_left + wire, y_top + cap};
        const Rect right_strap{x_right - wire, left_strap.y1, x_right + wire, y_top + cap};
        add("Metal1", left_strap, net);
        add("Metal1", right_strap, net);
        add("Metal1", {x_left - wire, y_top - wire, x_right + wire, y_top + wire}, net);

        // the bottom side keeps Metal1 to pads, so that the VSS wires reach their rail between them
        if (own_bottom) {
            const Coord pad = snap((tech_.rule("metal1_min_area") * 1000 + tech_.m1_wire - 1) / tech_.m1_wire / 2 + grid);
            std::vector<int> pads;
            if (!core) {
                for (int column = left_column + tech_.ptap_pad_pitch; column < right_column;
                     column += tech_.ptap_pad_pitch)
                    pads.push_back(column);
            } else {
                // the island section as in an island cell; under the core only as many as LU.d1 needs
                for (int column = left_column + tech_.ptap_pad_pitch; column < right_column - 1;
                     column += tech_.ptap_pad_pitch)
                    pads.push_back(column);
                for (int last = right_column; bottom_end - tech_.column_x(last) > tech_.rule("tie_reach");) {
                    last = std::min(last + tech_.ptap_pad_pitch, stick_.sites - 2);
                    pads.push_back(last);
                }
            }
            for (int column : pads) {
                const Coord x = tech_.column_x(column);
                contact(x, y_bottom);
                add("Metal1", {x - pad, y_bottom - wire, x + pad, y_bottom + wire}, net);
            }
            for (const auto& [column, strap] : {std::pair{left_column, left_strap}, std::pair{right_column, right_strap}}) {
                std::vector<GridNode> nodes;
                for (int t = 0; t < tech_.m1_tracks; ++t) {
                    const Coord y = tech_.track_y(t);
                    if (y - tech_.m1_pad_y / 2 >= strap.y1 && y + tech_.m1_pad_y / 2 <= strap.y2)
                        nodes.push_back({column, t, metal1});
                }
                terminal(net, nodes);
            }
        }
    }

    // the ptap ring's right side: in the PWell between the islands and the core of a mixed cell
    int ptap_right_column() const
    {
        const CorePlace* core = stick_.core();
        return core ? core->first - tech_.core_ptap_offset : stick_.sites - 1 - tech_.ptap_column;
    }

    void strip_ties()
    {
        Coord ptap = tech_.ptap_height / 2;
        Coord ntap = tech_.ntap_height / 2;
        const bool ptap_strip = stick_.islands.empty() || tie_net() == "VSS";
        if (ptap_strip)
            add("Activ", {0, -ptap, width_, ptap});
        add("Activ", {0, height_ - ntap, width_, height_ + ntap});
        for (int column = 0; column < stick_.sites; ++column) {
            if (ptap_strip)
                contact(tech_.column_x(column), 0);
            contact(tech_.column_x(column), height_);
        }
        if (ptap_strip)
            add("pSD", {-tech_.psd_side, tech_.psd_tie_bottom, width_ + tech_.psd_side, tech_.psd_tie_top});
        if (stick_.islands.empty())
            add("pSD", {-tech_.psd_side, tech_.psd_pmos_bottom, width_ + tech_.psd_side, tech_.psd_pmos_top});
        else if (stick_.core())
            add("pSD", {tech_.column_x(stick_.core()->first) - tech_.core_psd_margin, tech_.psd_pmos_bottom,
                        width_ + tech_.psd_side, tech_.psd_pmos_top});
    }

    // row-end ties stop short of the side edges, so that the NWell encloses the ntap at a row end
    void end_ties()
    {
        const Coord inset = tech_.end_inset;
        const Coord enclosure = tech_.contact_activ;
        const Coord half = tech_.contact / 2;
        const int rows = std::max(1, tech_.end_contact_rows);
        const Coord reach = (rows - 1) * tech_.contact_pitch + half + enclosure;

        std::vector<Coord> columns;
        for (int column = 0; column < stick_.sites; ++column) {
            Coord x = tech_.column_x(column);
            if (x - half - enclosure >= inset && x + half + enclosure <= width_ - inset)
                columns.push_back(x);
        }
        if (columns.empty())
            fail(0, stick_.cell, "the cell is too narrow for row-end ties");

        add("Activ", {inset, -tech_.ptap_height / 2, width_ - inset, reach});
        add("Activ", {inset, height_ - reach, width_ - inset, height_ + tech_.ntap_height / 2});
        const Coord metal_reach = (rows - 1) * tech_.contact_pitch + half + tech_.contact_m1_endcap;
        for (Coord x : columns) {
            for (int row = 0; row < rows; ++row) {
                contact(x, row * tech_.contact_pitch);
                contact(x, height_ - row * tech_.contact_pitch);
            }
            add("Metal1", {x - tech_.m1_wire / 2, 0, x + tech_.m1_wire / 2, metal_reach}, "VSS");
            add("Metal1", {x - tech_.m1_wire / 2, height_ - metal_reach, x + tech_.m1_wire / 2, height_}, "VDD");
        }
        // the deeper part of the ptap keeps its pSD inside the cell, clear of a neighbour's NMOS
        const Coord margin = tech_.psd_tie_top - tech_.ptap_height / 2;
        add("pSD", {-tech_.psd_side, tech_.psd_tie_bottom, width_ + tech_.psd_side, tech_.psd_tie_top});
        add("pSD", {inset - margin, tech_.psd_tie_bottom, width_ - inset + margin, reach + margin});
    }

    int net_uses(const std::string& net) const
    {
        int uses = 0;
        for (const auto& row : stick_.rows)
            uses += static_cast<int>(std::count(row.tokens.begin(), row.tokens.end(), net));
        return uses;
    }

    void devices()
    {
        for (const auto& row : stick_.rows) {
            const DeviceRegion& region = tech_.devices.at(row.device);
            Rect activ;
            activ.y1 = row.type == 'n' ? region.bottom : region.top - row.width;
            activ.y2 = activ.y1 + row.width;
            const Coord reach = tech_.contact / 2 + tech_.contact_activ;
            activ.x1 = std::max(tech_.keepout_activ, tech_.column_x(row.first_column) - reach);
            activ.x2 = std::min(width_ - tech_.keepout_activ, tech_.column_x(row.last_column()) + reach);
            if (!stick_.islands.empty())
                activ = island_activ(row, activ);
            add("Activ", activ);
            activ_[row.line] = activ;

            // a short island's PMOS finger is narrower than a contact, so each contacted diffusion gets a pad
            const Coord pad_height = tech_.contact + 2 * tech_.contact_activ;
            const IslandPlace* place = row.type == 'p' ? island_at(row.first_column, row.last_column()) : nullptr;
            const bool pads = place && place->is_short && row.width < pad_height;
            const Coord height = pads ? pad_height : row.width;

            const int count = std::max<Coord>(
                1, (height - 2 * tech_.contact_activ - tech_.contact) / tech_.contact_pitch + 1);
            const Coord span = (count - 1) * tech_.contact_pitch + tech_.contact;
            if (span + 2 * tech_.contact_activ > height)
                fail(row.line, "w", "too narrow for a diffusion contact");
            const Coord first = snap(activ.y1 + (height - span) / 2) + tech_.contact / 2;

            for (std::size_t i = 0; i < row.tokens.size(); i += 2) {
                const std::string& net = row.tokens[i];
                const int column = row.first_column + static_cast<int>(i);

                // the diffusion runs from gate edge to gate edge
                Rect region = activ;
                if (i > 0)
                    region.x1 = tech_.column_x(column - 1) + row.length / 2;
                if (i + 1 < row.tokens.size())
                    region.x2 = tech_.column_x(column + 1) - row.length / 2;
                diffusions_.push_back({net, region, row.line, static_cast<int>(i)});

                const bool inner = net_uses(net) == 1 && stick_.port(net) == nullptr;
                if (inner)
                    continue;
                const Coord x = tech_.column_x(column);
                const Coord cx = std::clamp(x, activ.x1 + reach, activ.x2 - reach);
                check_contact_gates(row, column, cx);
                if (pads)
                    add("Activ", {cx - reach, activ.y1, cx + reach, activ.y1 + pad_height});
                for (int k = 0; k < count; ++k)
                    contact(cx, first + k * tech_.contact_pitch);

                Rect strip{x - tech_.m1_wire / 2, first - tech_.contact / 2 - tech_.contact_m1_endcap,
                           x + tech_.m1_wire / 2,
                           first + (count - 1) * tech_.contact_pitch + tech_.contact / 2 + tech_.contact_m1_endcap};
                const Coord least = snap((tech_.rule("metal1_min_area") * 1000 + tech_.m1_wire - 1) / tech_.m1_wire + grid - 1);
                // a short strip grows away from its gate contacts: up in NMOS rows and island PMOS rows
                if (strip.height() < least) {
                    if (row.type == 'n' || place)
                        strip.y2 = strip.y1 + least;
                    else
                        strip.y1 = strip.y2 - least;
                }
                add("Metal1", strip, net);
                strips_[net].push_back(strip);

                std::vector<GridNode> nodes;
                for (int track = 0; track < tech_.m1_tracks; ++track) {
                    Coord y = tech_.track_y(track);
                    if (y >= strip.y1 && y <= strip.y2)
                        nodes.push_back({column, track, metal1});
                }
                terminal(net, nodes);
            }
        }
    }

    void check_contact_gates(const DeviceRow& row, int column, Coord cx) const
    {
        for (int side : {-1, 1}) {
            const int gate = column + side;
            if (gate < row.first_column || gate > row.last_column())
                continue;
            const Coord edge = tech_.column_x(gate) - side * row.length / 2;
            const Coord gap = side > 0 ? edge - (cx + tech_.contact / 2) : (cx - tech_.contact / 2) - edge;
            if (gap < tech_.rule("contact_to_gate"))
                fail(row.line, "column " + std::to_string(column),
                     "the diffusion contact comes within " + show(gap) + " um of the gate on column "
                         + std::to_string(gate));
        }
    }

    // island PMOS sit on the island's region, inside the ring by the kit's Activ spacing; core PMOS as in a logic cell
    Rect island_activ(const DeviceRow& row, Rect activ) const
    {
        if (row.type == 'n')
            return pwell_activ(row, activ);
        const IslandPlace* place = island_at(row.first_column, row.last_column());
        if (!place) {
            const CorePlace* core = stick_.core();
            if (!core)
                fail(row.line, row.placed_by, "PMOS row outside every island");
            if (row.first_column < core->first)
                fail(row.line, row.placed_by,
                     "PMOS row reaches the island side of the core section (" + core->text() + ")");
            return activ;
        }
        const IslandForm form = tech_.island_form(place->is_short);
        if (row.width > form.pmos_top - form.pmos_bottom)
            fail(row.line, "w=" + show(row.width),
                 "wider than the island's PMOS region of " + show(form.pmos_top - form.pmos_bottom) + " um");
        activ.y1 = form.pmos_bottom;
        activ.y2 = activ.y1 + row.width;
        const Rect inner = ring_inside(*place).grown(-tech_.rule("activ_spacing"));
        if (activ.x1 < inner.x1 || activ.x2 > inner.x2)
            fail(row.line, row.placed_by,
                 "row reaches the island's ntap ring (" + place->text() + ")");
        return activ;
    }

    // the short island whose NWell lies above an NMOS Activ, by the kit's NWell space, or none
    const IslandPlace* short_above(const Rect& activ) const
    {
        const Coord well = tech_.rule("nwell_space_nactiv");
        for (const auto& place : stick_.islands) {
            const Rect island = island_box(place);
            if (place.is_short && activ.x2 > island.x1 - well && activ.x1 < island.x2 + well)
                return &place;
        }
        return nullptr;
    }

    // island NMOS lie in the PWell beside the island or under a short one, inside the ptap ring
    Rect pwell_activ(const DeviceRow& row, Rect activ) const
    {
        const DeviceRegion& region = tech_.devices.at(row.device);
        const Coord bottom = tie_net() == "VSS" ? region.bottom : tech_.island_nmos_bottom;
        if (row.width > region.top - bottom)
            fail(row.line, "w=" + show(row.width),
                 "wider than the island cell's NMOS region of " + show(region.top - bottom) + " um");
        activ.y1 = bottom;
        activ.y2 = bottom + row.width;

        const Coord well = tech_.rule("nwell_space_nactiv");
        for (const auto& place : stick_.islands) {
            const Rect island = island_box(place);
            if (activ.x2 <= island.x1 - well || activ.x1 >= island.x2 + well)
                continue;
            if (!place.is_short)
                fail(row.line, row.placed_by, "NMOS row comes within " + show(well) + " um of the island of line "
                                                  + std::to_string(place.line));
            if (activ.y2 > tech_.short_nmos_top)
                fail(row.line, "w=" + show(row.width),
                     "wider than the NMOS region of " + show(tech_.short_nmos_top - bottom)
                         + " um under the short island of line " + std::to_string(place.line));
        }

        // the ptap ring's sides bound the island section and, in a mixed cell, the core section
        const Coord ring = tech_.ptap_width / 2 + tech_.rule("psd_enclosure_pactiv_pwell") + tech_.rule("psd_space_nactiv");
        const Coord left = tech_.column_x(tech_.ptap_column);
        const Coord right = tech_.column_x(ptap_right_column());
        const bool island_side = activ.x1 >= left + ring && activ.x2 <= right - ring;
        const bool core_side = stick_.core() && activ.x1 >= right + ring;
        if (!island_side && !core_side)
            fail(row.line, row.placed_by, "NMOS row reaches the ptap ring");
        return activ;
    }

    // each storage node's name on a text layer that LVS ignores, on a contacted diffusion of the node
    void storage()
    {
        for (const auto& net : hardening_->storage) {
            const auto found = strips_.find(net);
            if (found == strips_.end())
                fail(0, net, "storage node without a contacted diffusion");
            const Rect& strip = found->second.front();
            label("Storage.text", (strip.x1 + strip.x2) / 2, (strip.y1 + strip.y2) / 2, net);
        }
    }

    static Coord distance(const Rect& a, const Rect& b)
    {
        const double dx = static_cast<double>(std::max<Coord>({0, b.x1 - a.x2, a.x1 - b.x2}));
        const double dy = static_cast<double>(std::max<Coord>({0, b.y1 - a.y2, a.y1 - b.y2}));
        return static_cast<Coord>(std::sqrt(dx * dx + dy * dy));
    }

    // every diffusion of one node of a redundant pair keeps the spacing from every diffusion of the other,
    // except the two diffusions of one pass device that the rules name
    void redundant_pairs()
    {
        auto one_device = [this](const std::string& a, const std::string& b) {
            for (const auto& [first, second] : hardening_->one_device)
                if ((first == a && second == b) || (first == b && second == a))
                    return true;
            return false;
        };
        for (const auto& [first, second] : hardening_->pairs) {
            for (const auto& a : diffusions_) {
                if (a.net != first)
                    continue;
                for (const auto& b : diffusions_) {
                    if (b.net != second)
                        continue;
                    if (a.line == b.line && std::abs(a.index - b.index) == 2 && one_device(first, second))
                        continue;
                    const Coord gap = distance(a.box, b.box);
                    if (gap < spacing_)
                        fail(b.line, first + "-" + second,
                             "diffusions of the redundant pair are " + show(gap) + " um apart (lines "
                                 + std::to_string(a.line) + " and " + std::to_string(b.line) + "), below "
                                 + show(spacing_) + " um");
                }
            }
        }
    }

    const DeviceRow* row_at(int column, char type) const
    {
        for (const auto& row : stick_.rows)
            if (row.type == type && column >= row.first_column && column <= row.last_column())
                return &row;
        return nullptr;
    }

    const GatePlace* placed(int column, char side) const
    {
        for (const auto& gate : stick_.gates)
            if (gate.column == column && gate.side == side)
                return &gate;
        return nullptr;
    }

    int default_track(const DeviceRow& row, const Rect& activ) const
    {
        const char type = row.type;
        if (type == 'p')
            if (const IslandPlace* place = island_at(row.first_column, row.last_column()))
                return tech_.island_form(place->is_short).gate_track;
        if (type == 'n') {
            for (int track = tech_.pin_first; track <= tech_.pin_last; ++track)
                if (tech_.track_y(track) - activ.y2 >= tech_.pad_to_activ)
                    return track;
        } else {
            for (int track = tech_.pin_last; track >= tech_.pin_first; --track)
                if (activ.y1 - tech_.track_y(track) >= tech_.pad_to_activ)
                    return track;
        }
        return -1;
    }

    void pad(int column, int track, const std::string& net)
    {
        const Coord x = tech_.column_x(column);
        const Coord y = tech_.track_y(track);
        const Coord half = tech_.poly_pad / 2;
        add("GatPoly", {x - half, y - half, x + half, y + half});
        contact(x, y);
        // island cells reach most gates by a Via1 alone, so their pads are drawn at the least Metal1 area
        Coord half_x = tech_.m1_pad_x / 2;
        if (!stick_.islands.empty())
            half_x = std::max(half_x, snap((tech_.rule("metal1_min_area") * 1000 + tech_.m1_pad_y - 1) / tech_.m1_pad_y / 2 + grid));
        const Rect metal{x - half_x, y - tech_.m1_pad_y / 2, x + half_x, y + tech_.m1_pad_y / 2};
        add("Metal1", metal, net);
        gate_pads_.push_back({metal, net});
        terminal(net, {{column, track, metal1}});
    }

    void check_pad(const DeviceRow& row, const Rect& activ, int track, int column) const
    {
        const Coord y = tech_.track_y(track);
        const Coord gap = row.type == 'n' ? y - activ.y2 : activ.y1 - y;
        if (gap < tech_.pad_to_activ)
            fail(row.line, "gate " + std::to_string(column),
                 "contact on track " + std::to_string(track) + " is too close to the diffusion");
        const IslandPlace* place = row.type == 'p' ? island_at(row.first_column, row.last_column()) : nullptr;
        if (place) {
            const Coord half = tech_.poly_pad / 2;
            const Rect inner = ring_inside(*place).grown(-tech_.rule("gatpoly_space_activ"));
            if (y - half < inner.y1 || y + half > inner.y2)
                fail(row.line, "gate " + std::to_string(column),
                     "contact on track " + std::to_string(track) + " reaches the island's ntap ring");
        }

        // an NMOS gate under a short island keeps its poly and Metal1 below the island's ring
        const IslandPlace* above = row.type == 'n' ? short_above(activ) : nullptr;
        if (above) {
            const Rect island = island_box(*above);
            const Coord ring = island.y1 + tech_.island_enclosure;
            const Coord ring_metal = ring + tech_.island_ring / 2 - tech_.m1_wire / 2;
            if (y + tech_.poly_pad / 2 + tech_.rule("gatpoly_space_activ") > ring
                || y + tech_.m1_pad_y / 2 + tech_.rule("metal1_spacing") > ring_metal)
                fail(row.line, "gate " + std::to_string(column),
                     "contact on track " + std::to_string(track) + " reaches the ntap ring of the short island of line "
                         + std::to_string(above->line));
        }
    }

    void gates()
    {
        for (int column = 0; column < stick_.sites; ++column) {
            const DeviceRow* n = row_at(column, 'n');
            const DeviceRow* p = row_at(column, 'p');
            const bool n_gate = n && n->is_gate(column);
            const bool p_gate = p && p->is_gate(column);
            if (!n_gate && !p_gate)
                continue;

            const Coord x = tech_.column_x(column);
            const Coord n_half = n_gate ? n->length / 2 : 0;
            const Coord p_half = p_gate ? p->length / 2 : 0;
            const std::string n_net = n_gate ? n->tokens[static_cast<std::size_t>(column - n->first_column)] : "";
            const std::string p_net = p_gate ? p->tokens[static_cast<std::size_t>(column - p->first_column)] : "";
            const Rect n_activ = n_gate ? activ_.at(n->line) : Rect{};
            const Rect p_activ = p_gate ? activ_.at(p->line) : Rect{};

            // an island PMOS never shares poly with an NMOS, which would cross the ntap ring
            const bool island_p = p_gate && island_at(p->first_column, p->last_column());
            if (n_gate && p_gate && n_net == p_net && !island_p) {
                const GatePlace* given = placed(column, 's');
                int track = given ? given->track : default_track(*n, n_activ);
                if (track < 0)
                    fail(n->line, "gate " + std::to_string(column), "no free track for the gate contact");
                check_pad(*n, n_activ, track, column);
                check_pad(*p, p_activ, track, column);
                if (n->length != p->length)
                    fail(p->line, "gate " + std::to_string(column), "a shared gate needs one length");
                add("GatPoly", {x - n_half, n_activ.y1 - tech_.poly_endcap, x + n_half, p_activ.y2 + tech_.poly_endcap});
                pad(column, track, n_net);
                continue;
            }

            Coord n_top = 0;
            Coord p_bottom = 0;
            // a gate line without a side names the only gate of its column
            if (n_gate) {
                const GatePlace* given = placed(column, 'n');
                if (!given && !p_gate)
                    given = placed(column, 's');
                int track = given ? given->track : default_track(*n, n_activ);
                if (track < 0)
                    fail(n->line, "gate " + std::to_string(column), "no free track for the gate contact");
                check_pad(*n, n_activ, track, column);
                n_top = std::max(n_activ.y2 + tech_.poly_endcap, tech_.track_y(track) + tech_.poly_pad / 2);
                add("GatPoly", {x - n_half, n_activ.y1 - tech_.poly_endcap, x + n_half, n_top});
                pad(column, track, n_net);
            }
            if (p_gate) {
                const GatePlace* given = placed(column, 'p');
                if (!given && !n_gate)
                    given = placed(column, 's');
                int track = given ? given->track : default_track(*p, p_activ);
                if (track < 0)
                    fail(p->line, "gate " + std::to_string(column), "no free track for the gate contact");
                check_pad(*p, p_activ, track, column);
                p_bottom = std::min(p_activ.y1 - tech_.poly_endcap, tech_.track_y(track) - tech_.poly_pad / 2);
                add("GatPoly", {x - p_half, p_bottom, x + p_half, p_activ.y2 + tech_.poly_endcap});
                pad(column, track, p_net);
            }
            if (n_gate && p_gate && p_bottom - n_top < tech_.rule("gatpoly_spacing"))
                fail(p->line, "gate " + std::to_string(column), "split gates are closer than the poly spacing");
        }
    }

    void pins()
    {
        for (const auto& pin : stick_.pins) {
            const Coord y = tech_.track_y(pin.track);
            Rect box{tech_.column_x(pin.first_column) - tech_.m1_pad_x / 2, y - tech_.m1_wire / 2,
                     tech_.column_x(pin.last_column) + tech_.m1_pad_x / 2, y + tech_.m1_wire / 2};
            add("Metal1", box, pin.net);
            add("Metal1.pin", box, pin.net);
            label("Metal1.text", (box.x1 + box.x2) / 2, y, pin.net);
            std::vector<GridNode> nodes;
            for (int column = pin.first_column; column <= pin.last_column; ++column)
                nodes.push_back({column, pin.track, metal1});
            terminal(pin.net, nodes);
        }
    }

    void route(RouteCosts costs)
    {
        GridRouter router(tech_, stick_.sites, costs);
        for (const auto& shape : layout_.shapes)
            router.add_obstacle(shape);
        std::vector<RouteNet> nets;
        for (const auto& [name, terminals] : terminals_)
            if (terminals.size() > 1)
                nets.push_back({name, terminals});
        for (const auto& shape : router.route_all(nets))
            layout_.shapes.push_back(shape);
        widen_lone_pads();
    }

    // a gate pad that the router reached by a Via1 alone is below the kit's least Metal1 area (M1.d), so
    // it is lengthened along its track, on whichever side is clear
    void widen_lone_pads()
    {
        const Layer m1 = tech_.layer("Metal1");
        const Coord area = tech_.rule("metal1_min_area") * 1000;
        const Coord height = tech_.m1_pad_y;
        const Coord length = snap((area + height - 1) / height + grid - 1);
        const Coord spacing = tech_.rule("metal1_spacing");
        for (const auto& [pad, net] : gate_pads_) {
            bool joined = false;
            for (const auto& shape : layout_.shapes)
                if (shape.layer == m1 && shape.net == net && shape.box.touches(pad) && !(shape.box == pad)
                    && !(shape.box.x1 >= pad.x1 && shape.box.x2 <= pad.x2 && shape.box.y1 >= pad.y1 && shape.box.y2 <= pad.y2))
                    joined = true;
            if (joined || pad.width() * pad.height() >= area)
                continue;
            const Coord centre = (pad.x1 + pad.x2) / 2;
            const std::vector<Rect> choices{{centre - length / 2, pad.y1, centre - length / 2 + length, pad.y2},
                                            {pad.x1, pad.y1, pad.x1 + length, pad.y2},
                                            {pad.x2 - length, pad.y1, pad.x2, pad.y2}};
            bool placed = false;
            for (const auto& choice : choices) {
                bool clear = choice.x1 >= tech_.keepout_m1 && choice.x2 <= width_ - tech_.keepout_m1;
                for (const auto& shape : layout_.shapes)
                    if (shape.layer == m1 && shape.net != net && distance(choice, shape.box) < spacing)
                        clear = false;
                if (clear) {
                    add("Metal1", choice, net);
                    placed = true;
                    break;
                }
            }
            if (!placed)
                fail(0, net, "a gate pad at x = " + show(centre) + " um is below the least Metal1 area and has no room to grow");
        }
    }

    const Stick& stick_;
    const Template& tech_;
    Coord width_;
    Coord height_;
    Layout layout_;
    std::map<int, Rect> activ_;
    std::map<std::string, std::vector<std::vector<GridNode>>> terminals_;
    std::map<std::string, std::vector<Rect>> strips_;

    struct Diffusion {
        std::string net;
        Rect box;
        int line = 0;
        int index = 0;
    };
    std::vector<Diffusion> diffusions_;
    std::vector<std::pair<Rect, std::string>> gate_pads_;
    const CellHardening* hardening_ = nullptr;
    Coord spacing_ = 0;
};

} // namespace

Cell build_cell(const Stick& stick, const Template& tech, RouteCosts costs, const CellHardening* hardening,
                Coord spacing)
{
    return Builder(stick, tech, hardening, spacing).build(costs);
}

} // namespace zarth
