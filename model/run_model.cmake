# Run bosun-model once and check one figure's range, or its failure message

string(REPLACE "|" ";" words "${WORDS}")
list(JOIN words " " shown)
message(STATUS "running bosun-model ${shown}")
execute_process(COMMAND ${TOOL} ${words}
                RESULT_VARIABLE status OUTPUT_VARIABLE output ERROR_VARIABLE error)
string(REGEX MATCHALL "model: (slowest|widest)[^\n]*" summary "${error}")
list(JOIN summary "\n" summary)
message(STATUS "exit ${status}\n${output}${summary}")

# Expect a failure whose message contains FIGURE
if(LOW STREQUAL "fail")
    if(status EQUAL 0)
        message(FATAL_ERROR "expected failure, got exit 0")
    endif()
    string(FIND "${error}" "${FIGURE}" found)
    if(found EQUAL -1)
        message(FATAL_ERROR "error does not name '${FIGURE}':\n${error}")
    endif()
    message(STATUS "ok")
    return()
endif()

# Read FIGURE and check LOW <= value < HIGH
if(NOT status EQUAL 0)
    message(FATAL_ERROR "expected success, got exit ${status}\n${error}")
endif()
if(NOT output MATCHES "(^|\n)${FIGURE} = ([-+0-9.eE]+)\n")
    message(FATAL_ERROR "no ${FIGURE} in the output")
endif()
set(value ${CMAKE_MATCH_2})
if(value LESS LOW OR NOT value LESS HIGH)
    message(FATAL_ERROR "${FIGURE} = ${value} lies outside ${LOW} to ${HIGH}")
endif()
message(STATUS "${FIGURE} = ${value}, inside ${LOW} to ${HIGH}")
