#include "router.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <set>
#include <tuple>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/function_property_map.hpp>

namespace zarth {

namespace {

using Grid = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                   boost::property<boost::edge_index_t, std::size_t>>;
using Vertex = boost::graph_traits<Grid>::vertex_descriptor;
using Edge = boost::graph_traits<Grid>::edge_descriptor;

enum class EdgeKind { metal1_along, metal1_across, metal2_along, metal2_across, via };

struct Obstacle {
    Rect box;
    std::string net;
};

} // namespace

struct GridRouter::Graph {
    const Template& tech;
    RouteCosts costs;
    int columns = 0;
    int tracks = 0;
    Grid grid;
    std::vector<EdgeKind> kinds;
    std::vector<std::pair<Vertex, Vertex>> ends;
    std::vector<Obstacle> metal1_shapes;
    std::vector<Obstacle> metal2_shapes;
    std::vector<Obstacle> via_shapes;

    Graph(const Template& t, int c, RouteCosts k) : tech(t), costs(k), columns(c), tracks(t.m1_tracks) {}

    Vertex vertex(const GridNode& node) const
    {
        return static_cast<Vertex>((node.layer * tracks + node.track) * columns + node.column);
    }

    GridNode node(Vertex v) const
    {
        int index = static_cast<int>(v);
        GridNode n;
        n.column = index % columns;
        n.track = (index / columns) % tracks;
        n.layer = index / (columns * tracks);
        return n;
    }

    Coord x(int column) const { return tech.column_x(column); }
    Coord y(int track) const { return tech.track_y(track); }

    Rect pad(const GridNode& n) const
    {
        Coord half_x = (n.layer == metal1 ? tech.m1_pad_x : tech.m2_pad_x) / 2;
        Coord half_y = (n.layer == metal1 ? tech.m1_pad_y : tech.m2_pad_y) / 2;
        return {x(n.column) - half_x, y(n.track) - half_y, x(n.column) + half_x, y(n.track) + half_y};
    }

    Rect via(const GridNode& n) const
    {
        Coord half = tech.via1 / 2;
        return {x(n.column) - half, y(n.track) - half, x(n.column) + half, y(n.track) + half};
    }

    Rect wire(const GridNode& a, const GridNode& b) const
    {
        Coord half = (a.layer == metal1 ? tech.m1_wire : tech.m2_wire) / 2;
        Coord x1 = std::min(x(a.column), x(b.column));
        Coord x2 = std::max(x(a.column), x(b.column));
        Coord y1 = std::min(y(a.track), y(b.track));
        Coord y2 = std::max(y(a.track), y(b.track));
        return {x1 - half, y1 - half, x2 + half, y2 + half};
    }

    bool inside(const Rect& box, int layer) const
    {
        Coord keep = layer == metal1 ? tech.keepout_m1 : tech.keepout_m2;
        Coord width = static_cast<Coord>(columns) * tech.site_width;
        return box.x1 >= keep && box.x2 <= width - keep && box.y1 >= keep && box.y2 <= tech.site_height - keep;
    }

    bool clear(const Rect& box, const std::vector<Obstacle>& shapes, Coord spacing, const std::string& net) const
    {
        Rect zone = box.grown(spacing);
        for (const auto& shape : shapes)
            if (shape.net != net && zone.overlaps(shape.box))
                return false;
        return true;
    }

    Coord spacing(int layer) const
    {
        return tech.rule(layer == metal1 ? "metal1_spacing" : "metal2_spacing");
    }

    bool node_free(const GridNode& n, const std::string& net) const
    {
        Rect box = pad(n);
        return inside(box, n.layer)
               && clear(box, n.layer == metal1 ? metal1_shapes : metal2_shapes, spacing(n.layer), net);
    }

    bool edge_free(std::size_t index, const std::string& net) const
    {
        GridNode a = node(ends[index].first);
        GridNode b = node(ends[index].second);
        if (kinds[index] == EdgeKind::via) {
            GridNode top = a.layer == metal2 ? a : b;
            GridNode bottom = a.layer == metal1 ? a : b;
            return node_free(top, net) && node_free(bottom, net)
                   && clear(via(a), via_shapes, tech.rule("via1_spacing"), net);
        }
        Rect box = wire(a, b);
        return inside(box, a.layer) && clear(box, a.layer == metal1 ? metal1_shapes : metal2_shapes, spacing(a.layer), net);
    }

    double cost(std::size_t index) const
    {
        switch (kinds[index]) {
        case EdgeKind::metal1_along: return costs.metal1_along;
        case EdgeKind::metal1_across: return costs.metal1_across;
        case EdgeKind::metal2_along: return costs.metal2_along;
        case EdgeKind::metal2_across: return costs.metal2_across;
        case EdgeKind::via: return costs.via;
        }
        return costs.via;
    }

    void connect(const GridNode& a, const GridNode& b, EdgeKind kind)
    {
        boost::add_edge(vertex(a), vertex(b), kinds.size(), grid);
        kinds.push_back(kind);
        ends.emplace_back(vertex(a), vertex(b));
    }

    void build()
    {
        grid = Grid(static_cast<std::size_t>(2 * tracks * columns));
        for (int layer : {metal1, metal2})
            for (int track = 0; track < tracks; ++track)
                for (int column = 0; column < columns; ++column) {
                    GridNode here{column, track, layer};
                    if (column + 1 < columns)
                        connect(here, {column + 1, track, layer},
                                layer == metal1 ? EdgeKind::metal1_along : EdgeKind::metal2_across);
                    if (track + 1 < tracks)
                        connect(here, {column, track + 1, layer},
                                layer == metal1 ? EdgeKind::metal1_across : EdgeKind::metal2_along);
                    if (layer == metal1)
                        connect(here, {column, track, metal2}, EdgeKind::via);
                }
    }
};

namespace {

struct EdgeOpen {
    const std::vector<char>* open = nullptr;
    const Grid* grid = nullptr;
    bool operator()(const Edge& e) const
    {
        return (*open)[boost::get(boost::edge_index, *grid, e)] != 0;
    }
};

struct VertexOpen {
    const std::vector<char>* open = nullptr;
    bool operator()(const Vertex& v) const { return (*open)[v] != 0; }
};

} // namespace

GridRouter::GridRouter(const Template& tech, int columns, RouteCosts costs)
    : graph_(std::make_unique<Graph>(tech, columns, costs))
{
    if (columns < 1)
        throw RouteError("router: a cell needs at least one column");
    graph_->build();
}

GridRouter::~GridRouter() = default;

int GridRouter::columns() const { return graph_->columns; }
int GridRouter::tracks() const { return graph_->tracks; }

void GridRouter::add_obstacle(const Shape& shape)
{
    const std::string net = shape.apart ? "" : shape.net;
    if (shape.layer == graph_->tech.layer("Metal1"))
        graph_->metal1_shapes.push_back({shape.box, net});
    else if (shape.layer == graph_->tech.layer("Metal2"))
        graph_->metal2_shapes.push_back({shape.box, net});
    else if (shape.layer == graph_->tech.layer("Via1"))
        graph_->via_shapes.push_back({shape.box, net});
}

namespace {

using Steps = std::vector<std::pair<Vertex, Vertex>>;

// the tree of one net over the open part of the grid: each round joins the nearest terminal left
Steps search(GridRouter::Graph& g, const RouteNet& net, const std::vector<char>& vertex_open,
             const std::vector<char>& edge_open, const std::vector<double>& weight)
{
    const std::size_t vertex_count = boost::num_vertices(g.grid);

    // usable nodes of each terminal
    std::vector<std::vector<Vertex>> terminals;
    for (const auto& terminal : net.terminals) {
        std::vector<Vertex> usable;
        for (const auto& n : terminal) {
            if (n.column < 0 || n.column >= g.columns || n.track < 0 || n.track >= g.tracks)
                throw RouteError("router: net " + net.name + " has a terminal off the grid");
            if (vertex_open[g.vertex(n)])
                usable.push_back(g.vertex(n));
        }
        if (usable.empty())
            throw RouteError("router: net " + net.name + " cannot be completed: a terminal has no free grid node");
        terminals.push_back(usable);
    }
    if (terminals.size() < 2)
        return {};

    boost::filtered_graph<Grid, EdgeOpen, VertexOpen> open(g.grid, EdgeOpen{&edge_open, &g.grid},
                                                           VertexOpen{&vertex_open});
    auto edge_weight = boost::make_function_property_map<Edge, double>(
        [&weight, &g](const Edge& e) { return weight[boost::get(boost::edge_index, g.grid, e)]; });

    std::vector<Vertex> tree(terminals[0]);
    std::vector<char> in_tree(vertex_count, 0);
    for (Vertex v : tree)
        in_tree[v] = 1;
    std::vector<bool> joined(terminals.size(), false);
    joined[0] = true;

    Steps steps;
    std::vector<Vertex> predecessor(vertex_count);
    std::vector<double> distance(vertex_count);
    const double infinity = std::numeric_limits<double>::infinity();

    for (std::size_t round = 1; round < terminals.size(); ++round) {
        boost::dijkstra_shortest_paths(
            open, tree.begin(), tree.end(),
            boost::make_iterator_property_map(predecessor.begin(), boost::get(boost::vertex_index, g.grid)),
            boost::make_iterator_property_map(distance.begin(), boost::get(boost::vertex_index, g.grid)),
            edge_weight, boost::get(boost::vertex_index, g.grid), std::less<double>(),
            boost::closed_plus<double>(infinity), infinity, 0.0, boost::default_dijkstra_visitor());

        std::size_t best_terminal = 0;
        Vertex best_vertex = 0;
        double best = infinity;
        for (std::size_t t = 0; t < terminals.size(); ++t) {
            if (joined[t])
                continue;
            for (Vertex v : terminals[t])
                if (distance[v] < best) {
                    best = distance[v];
                    best_terminal = t;
                    best_vertex = v;
                }
        }
        if (best == infinity)
            throw RouteError("router: net " + net.name + " cannot be completed");

        joined[best_terminal] = true;
        for (Vertex v = best_vertex; !in_tree[v]; v = predecessor[v]) {
            steps.emplace_back(predecessor[v], v);
            in_tree[v] = 1;
            tree.push_back(v);
        }
        for (Vertex v : terminals[best_terminal])
            if (!in_tree[v]) {
                in_tree[v] = 1;
                tree.push_back(v);
            }
    }
    return steps;
}

// wires, merged into runs, and vias
std::vector<Shape> draw(const GridRouter::Graph& g, const Steps& steps, const std::string& net)
{
    std::vector<Shape> shapes;
    const Layer m1 = g.tech.layer("Metal1");
    const Layer m2 = g.tech.layer("Metal2");
    const Layer v1 = g.tech.layer("Via1");
    std::map<std::tuple<int, bool, int>, std::vector<std::pair<int, int>>> runs;
    for (const auto& [from, to] : steps) {
        GridNode a = g.node(from);
        GridNode b = g.node(to);
        if (a.layer != b.layer) {
            GridNode bottom = a.layer == metal1 ? a : b;
            GridNode top = a.layer == metal2 ? a : b;
            shapes.push_back({v1, g.via(bottom), net});
            shapes.push_back({m1, g.pad(bottom), net});
            shapes.push_back({m2, g.pad(top), net});
        } else if (a.track == b.track) {
            runs[{a.layer, true, a.track}].emplace_back(std::min(a.column, b.column), std::max(a.column, b.column));
        } else {
            runs[{a.layer, false, a.column}].emplace_back(std::min(a.track, b.track), std::max(a.track, b.track));
        }
    }
    for (auto& [key, spans] : runs) {
        const auto& [layer, horizontal, line] = key;
        std::sort(spans.begin(), spans.end());
        std::vector<std::pair<int, int>> merged;
        for (const auto& span : spans) {
            if (!merged.empty() && span.first <= merged.back().second)
                merged.back().second = std::max(merged.back().second, span.second);
            else
                merged.push_back(span);
        }
        for (const auto& [low, high] : merged) {
            GridNode a = horizontal ? GridNode{low, line, layer} : GridNode{line, low, layer};
            GridNode b = horizontal ? GridNode{high, line, layer} : GridNode{line, high, layer};
            shapes.push_back({layer == metal1 ? m1 : m2, g.wire(a, b), net});
        }
    }
    return shapes;
}

// routed shapes of other nets, by layer and by the columns that they reach
class SoftIndex {
public:
    SoftIndex(const GridRouter::Graph& g) : g_(g), buckets_(3, std::vector<std::vector<std::size_t>>(g.columns)) {}

    void add(const Shape& shape)
    {
        const int layer = shape.layer == g_.tech.layer("Metal1") ? 0 : shape.layer == g_.tech.layer("Metal2") ? 1 : 2;
        const std::size_t index = shapes_.size();
        shapes_.push_back({shape, layer});
        const auto [first, last] = columns(shape.box.grown(reach()));
        for (int column = first; column <= last; ++column)
            buckets_[layer][column].push_back(index);
    }

    // number of distinct nets among the shapes of this layer that the box comes too close to
    int conflicts(const Rect& box, int layer, Coord spacing, const std::string& net) const
    {
        const Rect zone = box.grown(spacing);
        const auto [first, last] = columns(box);
        std::set<std::string> nets;
        for (int column = first; column <= last; ++column)
            for (std::size_t index : buckets_[layer][column]) {
                const auto& [shape, on] = shapes_[index];
                if (shape.net != net && zone.overlaps(shape.box))
                    nets.insert(shape.net);
            }
        return static_cast<int>(nets.size());
    }

private:
    Coord reach() const { return std::max(g_.tech.rule("metal2_spacing"), g_.tech.rule("via1_spacing")); }

    std::pair<int, int> columns(const Rect& box) const
    {
        const Coord pitch = g_.tech.m2_pitch;
        const int first = static_cast<int>(std::clamp<Coord>(box.x1 / pitch, 0, g_.columns - 1));
        const int last = static_cast<int>(std::clamp<Coord>(box.x2 / pitch, 0, g_.columns - 1));
        return {first, last};
    }

    const GridRouter::Graph& g_;
    std::vector<std::pair<Shape, int>> shapes_;
    std::vector<std::vector<std::vector<std::size_t>>> buckets_;
};

int edge_conflicts(const GridRouter::Graph& g, const SoftIndex& soft, std::size_t index, const std::string& net)
{
    GridNode a = g.node(g.ends[index].first);
    GridNode b = g.node(g.ends[index].second);
    if (g.kinds[index] == EdgeKind::via) {
        GridNode top = a.layer == metal2 ? a : b;
        GridNode bottom = a.layer == metal1 ? a : b;
        return soft.conflicts(g.pad(bottom), 0, g.spacing(metal1), net) + soft.conflicts(g.pad(top), 1, g.spacing(metal2), net)
               + soft.conflicts(g.via(bottom), 2, g.tech.rule("via1_spacing"), net);
    }
    return soft.conflicts(g.wire(a, b), a.layer, g.spacing(a.layer), net);
}

} // namespace

std::vector<Shape> GridRouter::route(const RouteNet& net)
{
    Graph& g = *graph_;
    const std::size_t vertex_count = boost::num_vertices(g.grid);

    std::vector<char> vertex_open(vertex_count, 0);
    for (std::size_t v = 0; v < vertex_count; ++v)
        vertex_open[v] = g.node_free(g.node(static_cast<Vertex>(v)), net.name) ? 1 : 0;
    std::vector<char> edge_open(g.kinds.size(), 0);
    std::vector<double> weight(g.kinds.size(), 0.0);
    for (std::size_t e = 0; e < g.kinds.size(); ++e) {
        edge_open[e] = g.edge_free(e, net.name) ? 1 : 0;
        weight[e] = g.cost(e);
    }

    const auto shapes = draw(g, search(g, net, vertex_open, edge_open, weight), net.name);
    for (const auto& shape : shapes)
        add_obstacle(shape);
    return shapes;
}

std::vector<Shape> GridRouter::route_negotiated(const std::vector<RouteNet>& nets, int passes)
{
    Graph& g = *graph_;
    const std::size_t vertex_count = boost::num_vertices(g.grid);
    const std::size_t edge_count = g.kinds.size();

    // the fixed shapes alone decide what each net may use at all
    std::vector<std::vector<char>> vertex_open(nets.size(), std::vector<char>(vertex_count, 0));
    std::vector<std::vector<char>> edge_open(nets.size(), std::vector<char>(edge_count, 0));
    for (std::size_t i = 0; i < nets.size(); ++i) {
        for (std::size_t v = 0; v < vertex_count; ++v)
            vertex_open[i][v] = g.node_free(g.node(static_cast<Vertex>(v)), nets[i].name) ? 1 : 0;
        for (std::size_t e = 0; e < edge_count; ++e)
            edge_open[i][e] = g.edge_free(e, nets[i].name) ? 1 : 0;
    }

    std::map<std::pair<Vertex, Vertex>, std::size_t> edge_of;
    for (std::size_t e = 0; e < edge_count; ++e) {
        edge_of[g.ends[e]] = e;
        edge_of[{g.ends[e].second, g.ends[e].first}] = e;
    }

    std::vector<double> history(edge_count, 0.0);
    std::vector<Steps> steps(nets.size());
    std::vector<std::vector<Shape>> shapes(nets.size());
    double present = 0.5;
    std::set<std::string> open;

    for (int pass = 0; pass < passes; ++pass) {
        for (std::size_t i = 0; i < nets.size(); ++i) {
            SoftIndex soft(g);
            for (std::size_t j = 0; j < nets.size(); ++j)
                if (j != i)
                    for (const auto& shape : shapes[j])
                        soft.add(shape);
            std::vector<double> weight(edge_count, 0.0);
            for (std::size_t e = 0; e < edge_count; ++e)
                if (edge_open[i][e])
                    weight[e] = g.cost(e) * (1 + history[e]) * (1 + present * edge_conflicts(g, soft, e, nets[i].name));
            steps[i] = search(g, nets[i], vertex_open[i], edge_open[i], weight);
            shapes[i] = draw(g, steps[i], nets[i].name);
        }

        // conflicts left after the pass raise the price of the edges where they lie
        open.clear();
        for (std::size_t i = 0; i < nets.size(); ++i) {
            SoftIndex soft(g);
            for (std::size_t j = 0; j < nets.size(); ++j)
                if (j != i)
                    for (const auto& shape : shapes[j])
                        soft.add(shape);
            for (const auto& step : steps[i]) {
                const std::size_t e = edge_of.at(step);
                if (edge_conflicts(g, soft, e, nets[i].name) > 0) {
                    history[e] += 1;
                    open.insert(nets[i].name);
                }
            }
        }
        if (open.empty()) {
            std::vector<Shape> all;
            for (const auto& list : shapes)
                for (const auto& shape : list) {
                    add_obstacle(shape);
                    all.push_back(shape);
                }
            return all;
        }
        present *= 1.5;
    }

    std::string names;
    for (const auto& name : open)
        names += (names.empty() ? "" : ", ") + name;
    throw RouteError("router: nets " + names + " still cross after " + std::to_string(passes) + " passes");
}

std::vector<Shape> GridRouter::route_all(std::vector<RouteNet> nets)
{
    auto span = [](const RouteNet& net) {
        int low_column = 1 << 20, high_column = -1, low_track = 1 << 20, high_track = -1;
        for (const auto& terminal : net.terminals)
            for (const auto& n : terminal) {
                low_column = std::min(low_column, n.column);
                high_column = std::max(high_column, n.column);
                low_track = std::min(low_track, n.track);
                high_track = std::max(high_track, n.track);
            }
        return (high_column - low_column) + (high_track - low_track);
    };
    std::stable_sort(nets.begin(), nets.end(),
                     [&span](const RouteNet& a, const RouteNet& b) { return span(a) < span(b); });

    // greedy first, so that cells it completes keep their wiring
    Graph& g = *graph_;
    const auto fixed = std::make_tuple(g.metal1_shapes, g.metal2_shapes, g.via_shapes);
    std::vector<Shape> all;
    try {
        for (const auto& net : nets) {
            auto shapes = route(net);
            all.insert(all.end(), shapes.begin(), shapes.end());
        }
        return all;
    } catch (const RouteError&) {
        std::tie(g.metal1_shapes, g.metal2_shapes, g.via_shapes) = fixed;
    }
    return route_negotiated(nets);
}

} // namespace zarth
