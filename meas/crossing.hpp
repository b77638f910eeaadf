// Crossing finder
#pragma once

#include <limits>
#include <optional>
#include <vector>

enum class Edge { rising, falling };

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Edge edge, const Window& window = {});

std::optional<double> first_at_or_after(const std::vector<double>& times, double start);
