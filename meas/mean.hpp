// Window mean
#pragma once

#include "wrdata.hpp"

#include <vector>

// Mean of a sampled signal over [from, to], by the trapezoid rule on the samples
double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Throws InputError unless [from, to] lies inside the data, with a rounding slack at the ends,
// since a stop time given in a script and the last row written with eight digits can differ in
// the last place
void check_window_inside(const Waveforms& waves, double from, double to);
