#include "table.hpp"

#include "spec.hpp"

namespace zarth::charlib {

Grid slowest(const std::vector<ArcGrid>& states)
{
    if (states.empty())
        throw CharError("no side state to choose from");
    Grid worst = states.front().grid;
    for (const auto& state : states) {
        if (state.grid.size() != worst.size())
            throw CharError("side state " + state.when + " has another grid");
        for (std::size_t i = 0; i < worst.size(); ++i) {
            if (state.grid[i].size() != worst[i].size())
                throw CharError("side state " + state.when + " has another grid");
            for (std::size_t j = 0; j < worst[i].size(); ++j)
                if (state.grid[i][j].delay > worst[i][j].delay)
                    worst[i][j] = state.grid[i][j];
        }
    }
    return worst;
}

} // namespace zarth::charlib
