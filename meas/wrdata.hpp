// wrdata reader
#pragma once

#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Waveforms {
    std::vector<double> time;
    std::vector<std::vector<double>> signals;
};

bool to_number(std::string_view text, double& value);

Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& signals);
