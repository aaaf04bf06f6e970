// Checks shared by the model's tests
#pragma once

#include "parameters.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <string>

namespace bosun::model::testing {

inline int failures = 0;

inline void check(const std::string& what, bool good) {
    std::printf("  %-64s %s\n", what.c_str(), good ? "ok" : "FAILED");
    if (!good)
        ++failures;
}

inline void near(const std::string& what, double got, double want, double tolerance) {
    bool good = std::fabs(got - want) <= tolerance;
    std::printf("  %-64s %s", what.c_str(), good ? "ok" : "FAILED");
    if (!good) {
        std::printf(" (got %.9g, want %.9g)", got, want);
        ++failures;
    }
    std::printf("\n");
}

// Pass when the action throws an Error whose message holds the given text
inline void fails(const std::string& what, const std::function<void()>& action, const std::string& message) {
    try {
        action();
        check(what + " (no error raised)", false);
    } catch (const Error& error) {
        bool good = std::string(error.what()).find(message) != std::string::npos;
        check(what, good);
        if (!good)
            std::printf("    message was: %s\n", error.what());
    }
}

// Run the groups named on the command line, or every group; an error that escapes a group fails it
inline int run_groups(const std::map<std::string, std::function<void()>>& groups, int argc, char** argv) {
    for (int i = 1; i < argc; ++i)
        if (!groups.count(argv[i])) {
            std::printf("unknown group %s\n", argv[i]);
            return 2;
        }
    for (const auto& [name, test] : groups) {
        bool wanted = argc == 1;
        for (int i = 1; i < argc; ++i)
            wanted = wanted || name == argv[i];
        if (!wanted)
            continue;
        std::printf("%s\n", name.c_str());
        try {
            test();
        } catch (const std::exception& error) {
            check(std::string("unexpected error: ") + error.what(), false);
        }
    }
    std::printf("%d failed\n", failures);
    return failures == 0 ? 0 : 1;
}

}  // namespace bosun::model::testing
