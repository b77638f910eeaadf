// wrdata reader
#include "wrdata.hpp"

#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <set>

namespace {

bool is_blank(char c)
{
    return c == ' ' || c == '\t' || c == '\r';
}

std::string read_file(const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "rb");
    if (!file)
        throw InputError("cannot open " + path + ": " + std::strerror(errno));

    std::string text;
    char buffer[1 << 16];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0)
        text.append(buffer, count);
    const bool failed = std::ferror(file);
    std::fclose(file);
    if (failed)
        throw InputError("cannot read " + path);
    return text;
}

std::string_view next_line(std::string_view& rest)
{
    const std::size_t end = rest.find('\n');
    const std::string_view line = rest.substr(0, end);
    rest.remove_prefix(end == std::string_view::npos ? rest.size() : end + 1);
    return line;
}

void split_fields(std::string_view line, std::vector<std::string_view>& fields)
{
    fields.clear();
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && is_blank(line[i]))
            ++i;
        const std::size_t start = i;
        while (i < line.size() && !is_blank(line[i]))
            ++i;
        if (i > start)
            fields.push_back(line.substr(start, i - start));
    }
}

}

bool to_number(std::string_view text, double& value)
{
    if (!text.empty() && text.front() == '+')
        text.remove_prefix(1);
    if (text.empty() || text.front() == '+')
        return false;

    const char* end = text.data() + text.size();
    const auto [stop, error] = std::from_chars(text.data(), end, value);
    if (stop != end)
        return false;

    // Fall back to strtod on out of range, since from_chars rejects subnormal values that ngspice can write.
    if (error == std::errc::result_out_of_range) {
        const std::string copy(text);
        value = std::strtod(copy.c_str(), nullptr);
    } else if (error != std::errc()) {
        return false;
    }
    return std::isfinite(value);
}

Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& signals)
{
    const std::string text = read_file(path);
    std::string_view rest(text);
    std::size_t line_number = 0;
    std::vector<std::string_view> fields;

    // Find the header
    while (fields.empty() && !rest.empty()) {
        split_fields(next_line(rest), fields);
        ++line_number;
    }
    if (fields.empty())
        throw InputError(path + ": empty file");
    const std::string header_place = path + ":" + std::to_string(line_number);
    double number;
    if (to_number(fields[0], number))
        throw InputError(header_place + ": no header of names; write the file with set wr_vecnames");
    if (fields[0] != "time")
        throw InputError(header_place + ": first column is '" + std::string(fields[0]) + "', not time");
    if (fields.size() < 2)
        throw InputError(header_place + ": header names no signal");

    // Check the names
    std::vector<std::string> names(fields.begin(), fields.end());
    std::set<std::string> seen;
    for (const std::string& name : names)
        if (!seen.insert(name).second)
            throw InputError(header_place + ": column " + name +
                             " appears twice; write the file with set wr_singlescale");

    // Map the signals to columns
    std::vector<std::size_t> columns;
    for (const std::string& signal : signals) {
        std::size_t column = 0;
        while (column < names.size() && names[column] != signal)
            ++column;
        if (column == names.size()) {
            std::string list;
            for (const std::string& name : names)
                list += " " + name;
            throw InputError(path + ": no signal " + signal + " (columns:" + list + ")");
        }
        columns.push_back(column);
    }

    // Read the rows
    Waveforms waves;
    waves.signals.resize(signals.size());
    std::vector<double> row(names.size());
    while (!rest.empty()) {
        split_fields(next_line(rest), fields);
        ++line_number;
        if (fields.empty())
            continue;

        auto place = [&] { return path + ":" + std::to_string(line_number); };
        if (fields.size() != names.size())
            throw InputError(place() + ": " + std::to_string(fields.size()) + " fields where the header has " +
                             std::to_string(names.size()));
        for (std::size_t j = 0; j < fields.size(); ++j)
            if (!to_number(fields[j], row[j]))
                throw InputError(place() + ": '" + std::string(fields[j]) + "' in column " + names[j] +
                                 " is not a number");
        if (!waves.time.empty() && row[0] < waves.time.back())
            throw InputError(place() + ": time goes backwards");

        waves.time.push_back(row[0]);
        for (std::size_t i = 0; i < columns.size(); ++i)
            waves.signals[i].push_back(row[columns[i]]);
    }

    if (waves.time.size() < 2)
        throw InputError(path + ": fewer than two rows of data");
    return waves;
}
