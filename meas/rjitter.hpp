// Random jitter from kick sensitivities
#pragma once

#include <map>
#include <string>
#include <vector>

struct Kick {
    std::string name;
    std::string group;
    int slice = 0;
    int cycle = 0;
    double charge = 0;    // C
    double copies = 1;
    std::string twin;     // full kick that this one halves, or empty
};

struct NoisePoint {
    std::string group;
    int slice = 0;
    double frequency = 0;  // Hz
    double density = 0;    // A/sqrt(Hz)
};

// Delay of every input cycle's output edge, keyed by the input edge's index
std::map<int, double> cycle_delays(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                                   double period);

// Summed edge shift of a kick over the span of cycles that it can reach
double kick_shift(const std::map<int, double>& delays, double reference, int cycle, int span);

// Integral of a spectrum over [low, high], power law between points
double integrate_power_law(const std::vector<double>& frequency, const std::vector<double>& density, double low,
                           double high);

struct GroupResult {
    std::string group;
    std::vector<double> frequency;
    std::vector<double> jitter_psd;  // s^2/Hz, one-sided
    double variance = 0;             // s^2
};

// Jitter spectrum of every group from its kicks' shifts and its sources' densities
std::vector<GroupResult> group_jitter(const std::vector<Kick>& kicks, const std::map<std::string, double>& shifts,
                                      const std::vector<NoisePoint>& noise, double slice_width, double low,
                                      double high);

std::vector<Kick> read_kicks(const std::string& path);
std::vector<NoisePoint> read_noise(const std::string& path);

int run_rjitter(const std::vector<std::string>& words, std::ostream& out, std::ostream& err);
