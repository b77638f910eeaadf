// Command-line options
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace dll {

class Options {
public:
    Options(int argc, char** argv, int first, const std::set<std::string>& known)
    {
        for (int i = first; i < argc; ++i) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || !known.count(key.substr(2)))
                throw std::invalid_argument("unknown option " + key);
            if (i + 1 >= argc)
                throw std::invalid_argument("option " + key + " needs a value");
            values_[key.substr(2)] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw std::invalid_argument("missing option --" + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string value = text(name);
        size_t used = 0;
        double result = 0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || value.empty())
            throw std::invalid_argument("option --" + name + " needs a number, not '" + value + "'");
        return result;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

private:
    std::map<std::string, std::string> values_;
};

}  // namespace dll
