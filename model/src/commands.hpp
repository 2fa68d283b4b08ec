#pragma once

#include <iosfwd>
#include <string>
#include <vector>

// Exit status: 0 done, 1 bad input or no result, 2 bad command line
int run_command(const std::vector<std::string>& words, std::ostream& output, std::ostream& messages);
