// Reader for ngspice wrdata tables

#include "meas.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <strings.h>

namespace bosun {

namespace {

Error at(const std::string& file, std::size_t line, const std::string& what) {
    return Error(file + ":" + std::to_string(line) + ": " + what);
}

std::vector<std::string> split(const std::string& text, std::size_t begin, std::size_t end) {
    std::vector<std::string> fields;
    std::size_t i = begin;
    while (i < end) {
        while (i < end && std::isspace(static_cast<unsigned char>(text[i])))
            ++i;
        std::size_t start = i;
        while (i < end && !std::isspace(static_cast<unsigned char>(text[i])))
            ++i;
        if (i > start)
            fields.push_back(text.substr(start, i - start));
    }
    return fields;
}

bool to_number(const std::string& text, double& value) {
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (strcasecmp(names[i].c_str(), name.c_str()) == 0)
            return columns[i];
    std::string known;
    for (const auto& each : names)
        known += " " + each;
    throw at(file, 1, "no column '" + name + "' (columns:" + known + ")");
}

Table read_table(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot open file");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();
    if (text.empty())
        throw Error(path + ": empty file");

    Table table;
    table.file = path;
    std::size_t line = 0;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        ++line;

        // ngspice ends every row with a newline, so a last line without one was cut off
        if (end == std::string::npos)
            throw at(path, line, "file ends in the middle of a row");
        auto fields = split(text, start, end);
        start = end + 1;

        // Read the column names
        if (line == 1) {
            if (fields.empty())
                throw at(path, line, "no column names");
            if (strcasecmp(fields[0].c_str(), "time") != 0)
                throw at(path, line, "first column is '" + fields[0] + "', expected time");
            if (fields.size() < 2)
                throw at(path, line, "no signal columns");
            table.names = fields;
            table.columns.resize(fields.size());
            continue;
        }

        // Check and store one row
        if (fields.size() != table.names.size())
            throw at(path, line, "expected " + std::to_string(table.names.size()) +
                                     " fields, found " + std::to_string(fields.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!to_number(fields[i], value))
                throw at(path, line, "field " + std::to_string(i + 1) + " ('" + fields[i] +
                                         "') is not a number");
            table.columns[i].push_back(value);
        }
        const auto& time = table.columns[0];
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw at(path, line, "time does not increase (" + fields[0] + " after previous row)");
    }

    const std::size_t rows = table.columns.empty() ? 0 : table.columns[0].size();
    if (rows < 2)
        throw Error(path + ": fewer than two rows of data (found " + std::to_string(rows) + ")");
    return table;
}

}  // namespace bosun
