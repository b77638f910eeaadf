// Crossing finder
#include "crossing.hpp"

#include <algorithm>

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Edge edge, const Window& window)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double t0 = time[i - 1], t1 = time[i];
        const double v0 = value[i - 1], v1 = value[i];
        if (t0 > window.to)
            break;

        // Count a sample at the level as above it, so each edge is found once
        const bool rises = v0 < level && v1 >= level;
        const bool falls = v0 >= level && v1 < level;
        if (!(edge == Edge::rising ? rises : falls))
            continue;

        // Interpolate between the two samples
        const double t = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        if (t >= window.from && t <= window.to)
            found.push_back(t);
    }
    return found;
}

std::optional<double> first_at_or_after(const std::vector<double>& times, double start)
{
    const auto next = std::lower_bound(times.begin(), times.end(), start);
    if (next == times.end())
        return std::nullopt;
    return *next;
}
