// Command-line parsing
#pragma once

#include "crossing.hpp"
#include "wrdata.hpp"

#include <iosfwd>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

constexpr double picosecond = 1e-12;
constexpr double milliwatt = 1e-3;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Syntax {
    std::vector<std::string> positional;
    std::set<std::string> valued;
    std::set<std::string> flags;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> values;
    std::set<std::string> flags;

    bool has(const std::string& name) const;
    std::optional<double> number(const std::string& name) const;
    double required_number(const std::string& name) const;
    std::string required_text(const std::string& name) const;
};

Arguments parse_arguments(const std::vector<std::string>& words, const Syntax& syntax);

std::vector<std::string> split_names(const std::string& text, const std::string& option);
std::optional<std::size_t> whole_number(const Arguments& arguments, const std::string& name, std::size_t least);

double crossing_level(const Arguments& arguments);
Window time_window(const Arguments& arguments);
void require_overlap(const Window& window, const std::vector<double>& time);

std::string format_number(double value);
void print_figure(std::ostream& out, const std::string& name, double value, int decimals = 4);
void print_count(std::ostream& out, const std::string& name, long count);

int run(const std::vector<std::string>& words, std::ostream& out, std::ostream& err);
