// Edge chains
#pragma once

#include "cli.hpp"

#include <cstddef>
#include <string>
#include <vector>

// How far an edge of the first signal got down the chain
enum class Reach { complete, lost, cut };

struct Cycle {
    std::vector<double> times;
    std::size_t reached = 0;
    Reach reach = Reach::complete;
};

// Names of a chain, from --input through FIRST and the --via phases to LAST
struct Line {
    std::vector<std::string> names;
    std::size_t first = 0;
    std::size_t last = 0;
};

Line line_signals(const Arguments& arguments, const std::string& first, const std::string& last);

std::vector<std::vector<double>> rising_edges(const Waveforms& waves, double level);

// Follow every edge of the first signal through the later ones
// A hop takes the first edge at or after the one before it, and only if that edge comes before the next
// cycle's edge on the earlier signal. An edge lost on the way then marks its own cycle lost instead of
// borrowing a later cycle's edge, provided each hop is shorter than a period.
std::vector<Cycle> follow_cycles(const std::vector<std::vector<double>>& edges);

std::string describe_loss(const Cycle& cycle, const std::vector<std::string>& names);
