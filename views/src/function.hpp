#pragma once

#include <map>
#include <string>

#include "cell_info.hpp"

namespace lexadd {

// A Liberty function over named inputs. Liberty's order: ! and a postfix ' first, then ^, then & * and
// juxtaposition, then | and +, each left to right; parentheses group, 0 and 1 are constants.
bool evaluate_function(const std::string& function, const std::map<std::string, bool>& values, const std::string& source);

// The same function in Verilog, where & binds before ^: an XOR group that is an operand of an AND goes in
// parentheses, ! and ' become ~, * becomes &, + becomes |, and juxtaposition becomes &
std::string verilog_expression(const std::string& function, const std::string& source);

}  // namespace lexadd
