#include "cell.hpp"

#include <algorithm>
#include <map>
#include <set>

namespace zarth {

namespace {

// the kit's drawing grid
constexpr Coord grid = 5;

Coord snap(Coord value)
{
    Coord rest = ((value % grid) + grid) % grid;
    return value - rest;
}

class Builder {
public:
    Builder(const Stick& stick, const Template& tech)
        : stick_(stick), tech_(tech), width_(stick.sites * tech.site_width), height_(tech.site_height)
    {
    }

    Cell build(RouteCosts costs)
    {
        layout_.name = stick_.cell;
        add("prBoundary", {0, 0, width_, height_});
        rails();
        wells();
        if (stick_.ties == Ties::strip)
            strip_ties();
        else
            end_ties();
        devices();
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

    void wells()
    {
        add("NWell", {0, tech_.nwell_bottom, width_, height_ + tech_.nwell_overhang});
    }

    void strip_ties()
    {
        Coord ptap = tech_.ptap_height / 2;
        Coord ntap = tech_.ntap_height / 2;
        add("Activ", {0, -ptap, width_, ptap});
        add("Activ", {0, height_ - ntap, width_, height_ + ntap});
        for (int column = 0; column < stick_.sites; ++column) {
            contact(tech_.column_x(column), 0);
            contact(tech_.column_x(column), height_);
        }
        add("pSD", {-tech_.psd_side, tech_.psd_tie_bottom, width_ + tech_.psd_side, tech_.psd_tie_top});
        add("pSD", {-tech_.psd_side, tech_.psd_pmos_bottom, width_ + tech_.psd_side, tech_.psd_pmos_top});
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
            add("Activ", activ);
            activ_[row.line] = activ;

            const int count = std::max<Coord>(
                1, (row.width - 2 * tech_.contact_activ - tech_.contact) / tech_.contact_pitch + 1);
            const Coord span = (count - 1) * tech_.contact_pitch + tech_.contact;
            if (span + 2 * tech_.contact_activ > row.width)
                fail(row.line, "w", "too narrow for a diffusion contact");
            const Coord first = snap(activ.y1 + (row.width - span) / 2) + tech_.contact / 2;

            for (std::size_t i = 0; i < row.tokens.size(); i += 2) {
                const std::string& net = row.tokens[i];
                const int column = row.first_column + static_cast<int>(i);
                const bool inner = net_uses(net) == 1 && stick_.port(net) == nullptr;
                if (inner)
                    continue;
                const Coord x = tech_.column_x(column);
                const Coord cx = std::clamp(x, activ.x1 + reach, activ.x2 - reach);
                for (int k = 0; k < count; ++k)
                    contact(cx, first + k * tech_.contact_pitch);

                Rect strip{x - tech_.m1_wire / 2, first - tech_.contact / 2 - tech_.contact_m1_endcap,
                           x + tech_.m1_wire / 2,
                           first + (count - 1) * tech_.contact_pitch + tech_.contact / 2 + tech_.contact_m1_endcap};
                const Coord least = snap((tech_.rule("metal1_min_area") * 1000 + tech_.m1_wire - 1) / tech_.m1_wire + grid - 1);
                if (strip.height() < least) {
                    if (row.type == 'n')
                        strip.y2 = strip.y1 + least;
                    else
                        strip.y1 = strip.y2 - least;
                }
                add("Metal1", strip, net);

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

    int default_track(char type, const Rect& activ) const
    {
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
        add("Metal1", {x - tech_.m1_pad_x / 2, y - tech_.m1_pad_y / 2, x + tech_.m1_pad_x / 2, y + tech_.m1_pad_y / 2},
            net);
        terminal(net, {{column, track, metal1}});
    }

    void check_pad(const DeviceRow& row, const Rect& activ, int track, int column) const
    {
        const Coord y = tech_.track_y(track);
        const Coord gap = row.type == 'n' ? y - activ.y2 : activ.y1 - y;
        if (gap < tech_.pad_to_activ)
            fail(row.line, "gate " + std::to_string(column),
                 "contact on track " + std::to_string(track) + " is too close to the diffusion");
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
            const Coord half = tech_.poly_width / 2;
            const std::string n_net = n_gate ? n->tokens[static_cast<std::size_t>(column - n->first_column)] : "";
            const std::string p_net = p_gate ? p->tokens[static_cast<std::size_t>(column - p->first_column)] : "";
            const Rect n_activ = n_gate ? activ_.at(n->line) : Rect{};
            const Rect p_activ = p_gate ? activ_.at(p->line) : Rect{};

            if (n_gate && p_gate && n_net == p_net) {
                const GatePlace* given = placed(column, 's');
                int track = given ? given->track : default_track('n', n_activ);
                if (track < 0)
                    fail(n->line, "gate " + std::to_string(column), "no free track for the gate contact");
                check_pad(*n, n_activ, track, column);
                check_pad(*p, p_activ, track, column);
                add("GatPoly", {x - half, n_activ.y1 - tech_.poly_endcap, x + half, p_activ.y2 + tech_.poly_endcap});
                pad(column, track, n_net);
                continue;
            }

            Coord n_top = 0;
            Coord p_bottom = 0;
            if (n_gate) {
                const GatePlace* given = placed(column, 'n');
                int track = given ? given->track : default_track('n', n_activ);
                if (track < 0)
                    fail(n->line, "gate " + std::to_string(column), "no free track for the gate contact");
                check_pad(*n, n_activ, track, column);
                n_top = std::max(n_activ.y2 + tech_.poly_endcap, tech_.track_y(track) + tech_.poly_pad / 2);
                add("GatPoly", {x - half, n_activ.y1 - tech_.poly_endcap, x + half, n_top});
                pad(column, track, n_net);
            }
            if (p_gate) {
                const GatePlace* given = placed(column, 'p');
                int track = given ? given->track : default_track('p', p_activ);
                if (track < 0)
                    fail(p->line, "gate " + std::to_string(column), "no free track for the gate contact");
                check_pad(*p, p_activ, track, column);
                p_bottom = std::min(p_activ.y1 - tech_.poly_endcap, tech_.track_y(track) - tech_.poly_pad / 2);
                add("GatPoly", {x - half, p_bottom, x + half, p_activ.y2 + tech_.poly_endcap});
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
    }

    const Stick& stick_;
    const Template& tech_;
    Coord width_;
    Coord height_;
    Layout layout_;
    std::map<int, Rect> activ_;
    std::map<std::string, std::vector<std::vector<GridNode>>> terminals_;
};

} // namespace

Cell build_cell(const Stick& stick, const Template& tech, RouteCosts costs)
{
    return Builder(stick, tech).build(costs);
}

} // namespace zarth
