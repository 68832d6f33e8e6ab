# Tests of decks/template.rb, the decks' reader of spec/template.toml. Run as
#   klayout -b -r tests/cases/test_template_reader.rb
# Each case alters one line of the committed template and reads it from a temporary file.

require "minitest"
require "tmpdir"

ROOT = File.expand_path("../..", File.dirname(File.expand_path(__FILE__)))
load File.join(ROOT, "decks", "template.rb")
COMMITTED = File.read(File.join(ROOT, "spec", "template.toml"))

class TemplateReaderTest < Minitest::Test
  def read(text)
    Dir.mktmpdir do |folder|
      path = File.join(folder, "template.toml")
      File.write(path, text)
      SliceTemplate.read(path, 5)
    end
  end

  # the committed text with the first line that starts with `start` replaced
  def altered(start, line)
    lines = COMMITTED.lines
    index = lines.index { |each| each.lstrip.start_with?(start) }
    refute_nil(index, "the committed template has no line starting #{start.inspect}")
    lines[index] = "#{line}\n"
    lines.join
  end

  def refused(text, words)
    error = assert_raises(SliceTemplate::Error) { read(text) }
    assert_includes(error.message, words)
  end

  def test_the_committed_template_reads_in_nanometres
    template = read(COMMITTED)
    assert_equal(480, template.pitch)
    assert_equal(7560, template.height)
    assert_equal(440, template.rail_width)
    assert_equal(2520, template.track("yC"))
    ripple = template.family_of("FA_MIRROR")
    assert_equal("ripple_carry", ripple.name)
    assert_equal(7680, ripple.width)
    assert_equal([["tA", 960, "A"], ["tC", 3840, "X"], ["tS", 4800, "Y"]], ripple.edges["top"])
    assert_equal([["yB", 1260, "B"], ["yS", 2520, "SO"]], template.family_of("PP_NAND_FA").edges["right"])
  end

  def test_lengths_on_the_grid_and_one_step_off
    assert_equal(965, read(altered("tA =", "tA = 0.965")).track("tA"))
    refused(altered("tA =", "tA = 0.962"), "metal2.tA = 0.962 um is off the 5 nm grid")
    refused(altered("tA =", "tA = 0.9601"), "no whole number of nanometres")
    refused(altered("width = 0.44", "width = 0"), "rails.width = 0 must be a positive length")
    refused(altered("width = 0.44", "width = -0.44"), "rails.width = -0.44 must be a positive length")
  end

  def test_the_grid_is_the_one_given
    Dir.mktmpdir do |folder|
      path = File.join(folder, "template.toml")
      File.write(path, altered("tA =", "tA = 0.965"))
      error = assert_raises(SliceTemplate::Error) { SliceTemplate.read(path, 10) }
      assert_includes(error.message, "metal2.tA = 0.965 um is off the 10 nm grid")
      File.write(path, COMMITTED)
      assert_equal(960, SliceTemplate.read(path, 10).track("tA"))
      [nil, 0, 5.0].each do |grid|
        error = assert_raises(SliceTemplate::Error) { SliceTemplate.read(path, grid) }
        assert_includes(error.message, "no manufacturing grid was given")
      end
    end
  end

  def test_missing_keys_are_named
    refused(COMMITTED.sub(/^pitch = .*\n/, ""), "the key pitch is missing")
    refused(COMMITTED.sub(/^width = 0.44.*\n/, ""), "the key rails.width is missing")
    refused(COMMITTED.sub(/^yB = .*\n/, ""), "the key metal3.yB is missing")
    refused(COMMITTED.sub(/^nmos_from_edge = .*\n/, ""), "the key devices.nmos_from_edge is missing")
    refused(COMMITTED.sub(/^arithmetic = .*\n/, ""), "[widths] holds no family width")
    refused(COMMITTED.sub(/^\[ports.*/m, ""), "the key ports is missing")
    refused(COMMITTED.sub(/^bottom = \{ tA = "A", tC = "X".*\n/, ""), "the key ports.ripple_carry.bottom is missing")
  end

  def test_garbled_lines_fail_with_their_number
    number = COMMITTED.lines.index { |line| line.start_with?("pitch") } + 1
    refused(altered("pitch =", "pitch = 0.48 um"), "line #{number} does not parse")
    refused(altered("pitch =", "pitch 0.48"), "does not parse")
    refused(altered("pitch =", "pitch = 0.48.5"), "does not parse")
    refused(altered("pitch =", "pitch = \"0.48"), "a string must end on its line")
    refused(altered("pitch =", "pitch = \"0\\u0034\""), "hold no escape")
    refused(altered("[rails]", "[rails"), "an unclosed table header")
    refused(altered("cells = [\"FA_MIRROR\"", "cells = [\"FA_MIRROR\" \"FA_AMA2\"]"), "',' or ']' was expected")
    refused(altered("top = { tA = \"A\", tC = \"X\"", "top = { tA = A }"), "does not parse")
    refused(altered("top = { tA = \"A\", tC = \"X\"", "top = { tA = \"A\" tC = \"X\" }"), "',' or '}' was expected")
    refused(COMMITTED + "\n'quoted' = 1\n", "a key was expected")
  end

  def test_keys_and_tables_given_twice_fail
    refused(altered("pitch =", "pitch = 0.48\npitch = 0.48"), "the key pitch is given twice")
    refused(COMMITTED + "\n[rails]\n", "the table [rails] is defined twice")
    refused(altered("top = { tA = \"A\", tC = \"X\"", "top = { tA = \"A\", tA = \"X\" }"), "the key tA is given twice")
  end

  def test_a_length_of_the_wrong_type_fails
    refused(altered("tA =", "tA = \"0.96\""), "metal2.tA must be a length in um")
    refused(altered("pitch =", "pitch = [0.48]"), "pitch must be a length in um")
  end

  def test_port_plans_are_checked
    refused(altered("left = { yC", "left = { tC = \"CO\" }"), "ports.ripple_carry.left.tC is no track of that edge")
    refused(altered("top = { tA = \"A\", tC = \"X\"", "top = { tA = \"A\", yC = \"X\", tS = \"Y\" }"), "ports.ripple_carry.top.yC is no track of that edge")
    refused(altered("bottom = { tA = \"A\", tC = \"X\"", "bottom = { tA = \"A\", tC = \"X\" }"), "ports.ripple_carry.top and ports.ripple_carry.bottom use different tracks")
    refused(altered("right = { yC", "right = { yB = \"CI\" }"), "ports.ripple_carry.left and ports.ripple_carry.right use different tracks")
    refused(altered("right = { yC", "right = { yC = \"C I\" }"), "ports.ripple_carry.right.yC must be a port name")
    refused(altered("right = { yC", "right = { yC = \"1CI\" }"), "must be a port name")
    refused(altered("right = { yC", "right = { yC = 1 }"), "must be a port name")
    refused(altered("width = \"arithmetic\"", "width = \"narrow\""), "ports.ripple_carry.width names narrow, which is no key of [widths]")
    refused(altered("cells = [\"PP_AND_FA\"", "cells = [\"PP_AND_FA\", \"FA_MIRROR\"]"), "the cell FA_MIRROR is in two families")
    refused(altered("cells = [\"FA_MIRROR\"", "cells = []"), "ports.ripple_carry.cells must be a list of cell names")
    refused(altered("cells = [\"FA_MIRROR\"", "cells = [\"FA_MIRROR\", 2]"), "must be a list of cell names")
    refused(altered("width = \"arithmetic\"", "width = \"arithmetic\"\nspare = 1"), "ports.ripple_carry holds the unknown key spare")
    refused(altered("arithmetic =", "arithmetic = 7.685"), "widths.arithmetic is not a whole number of pitches")
  end

  def test_a_family_without_ports_fails
    empty = COMMITTED.sub(/^top = \{ tA = "A", tC = "X".*\n^bottom = .*\n^left = .*\n^right = .*\n/,
                          "top = {}\nbottom = {}\nleft = {}\nright = {}\n")
    refute_equal(COMMITTED, empty)
    refused(empty, "ports.ripple_carry has no port")
  end

  def test_a_cell_in_no_family_is_named
    template = read(COMMITTED)
    error = assert_raises(SliceTemplate::Error) { template.family_of("NOKIT_CELL") }
    assert_includes(error.message, "no family under [ports] names the cell NOKIT_CELL")
  end

  def test_missing_and_unreadable_files_fail
    error = assert_raises(SliceTemplate::Error) { SliceTemplate.read(File.join(ROOT, "spec", "absent.toml"), 5) }
    assert_includes(error.message, "no template file")
    error = assert_raises(SliceTemplate::Error) { SliceTemplate.read("", 5) }
    assert_includes(error.message, "no template was given")
    refused("", "the key widths is missing")
  end
end

exit(Minitest.run(["--seed", "1"]) ? 0 : 1)
