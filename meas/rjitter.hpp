// Random jitter from kick sensitivities
#pragma once

#include <map>
#include <string>
#include <vector>

// A node that is kicked, and how its kicks are placed
struct KickNode {
    std::string node;
    std::string group;
    int per_edge = 0;      // kicks across each chosen edge
    std::string edges;     // both, rise, fall or none
    int flat = 0;          // kicks between the edges, or across the cycle with edges none
    int span = 2;          // input cycles summed for each kick
    int twin = -1;         // index of the node's kick to repeat at half charge, or -1
    double twin_scale = 1; // charge of the twin pair against the plain kick
    std::string timing;    // node whose edges place the kicks
};

// A noisy device of the traced circuit
struct Device {
    std::string name;
    std::string group;
    std::string model;
    double length = 0;     // m
    int fins = 0;
    std::string drain, gate, source, bulk;  // traced vectors, or vdd and 0
    double copies = 1;
    bool mirrored = false; // the other side of the pair is the same device half a period later
    std::string inject_drain, inject_source;  // kicked nodes, or - for a rail
};

struct Kick {
    std::string name;
    std::string node;
    double phase = 0;      // s after the input edge
    double width = 0;      // s
    int cycle = 0;
    double charge = 0;     // C
    int span = 2;
    std::string twin;      // full kick that this one halves, or empty
    bool linearity_only = false;  // a scaled full kick of a twin pair, kept out of the sensitivities
};

// One edge of a node in the traced cycle
struct NodeEdge {
    double middle = 0;     // phase of the mid-supply crossing, s
    double from = 0, to = 0;
    bool rising = true;
};

std::vector<KickNode> read_kick_nodes(const std::string& path);
std::vector<Device> read_devices(const std::string& path);
std::vector<Kick> read_kicks(const std::string& path);

// Delay of every input cycle's output edge, keyed by the input edge's index
std::map<int, double> cycle_delays(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                                   double period);

// Summed edge shift of a kick over the span of cycles that it can reach, counting an output edge in
// the input cycle that it follows, against the free edges before and after the span
double kick_shift(const std::map<int, double>& delays, int cycle, int span);

// Mean delay of cycles [from, to) and the largest distance from it
struct CycleMean {
    double mean = 0;
    double spread = 0;
};
CycleMean cycle_mean(const std::map<int, double>& delays, int from, int to);

// Distance of the free edge after a kick from the drift of the free edges before it, which is the
// kick's own lasting step when it never returns
double return_error(const std::map<int, double>& delays, int previous, int cycle, int span);
void check_return(const std::map<int, double>& delays, int previous, int cycle, int span, double tolerance);

// Integral of a spectrum over [low, high], power law between points
double integrate_power_law(const std::vector<double>& frequency, const std::vector<double>& density, double low,
                           double high);

// Periodic piecewise-linear sensitivity through (phase, value) points
double periodic_interpolate(const std::vector<std::pair<double, double>>& points, double phase, double period);

// Edges of one traced signal in the cycle that starts at start
std::vector<NodeEdge> node_edges(const std::vector<double>& time, const std::vector<double>& value, double start,
                                 double period, double vdd);

int run_rjitter(const std::vector<std::string>& words, std::ostream& out, std::ostream& err);
