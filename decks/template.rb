# The slice template for the project's decks: spec/template.toml read into nanometres, and the port
# plan of each family. The decks load this file, so it holds no DSL.
#
# TOML is read in the subset that the template uses: comments, [table] and [table.sub] headers, and
# key = value lines whose value is a number, a string without escapes, a one-line array or a one-line
# inline table. Anything else stops the reader with the line's number, so that no part of the template
# is skipped unread.

require "strscan"

module SliceTemplate
  class Error < StandardError
  end

  BARE_KEY = /[A-Za-z0-9_-]+/
  NUMBER = /[+-]?[0-9]+(\.[0-9]+)?(?![0-9A-Za-z_.])/
  METAL2_TRACKS = %w[tA tC tS].freeze
  METAL3_TRACKS = %w[yB yS yC].freeze
  EDGES = %w[top bottom left right].freeze
  PORT_NAME = /\A[A-Za-z][A-Za-z0-9_]*\z/
  # every length of the frame, read when the template is read, so that a deck never stops half-way on
  # a missing or garbled key
  LENGTHS = %w[pitch row_height metal3_pitch rails.width
               wells.nwell_reach wells.psd_inner wells.psd_outer wells.ntap_height wells.ntap_inset
               taps.ptap_height taps.ptap_psd_height taps.ptap_psd_overhang
               devices.nmos_from_edge devices.pmos_from_middle
               metal2.tA metal2.tC metal2.tS metal2.pin_width metal2.pin_depth
               metal3.yB metal3.yS metal3.yC metal3.pin_width metal3.pin_depth].freeze

  # TOML of the template's subset, as nested hashes
  class Toml
    def self.parse(text)
      new.parse(text)
    end

    def parse(text)
      @root = {}
      @defined = []
      table = @root
      text.each_line.with_index(1) do |line, number|
        @line = number
        scanner = StringScanner.new(line.chomp)
        scanner.skip(/[ \t]*/)
        if scanner.eos? || scanner.check(/#/)
          next
        elsif scanner.scan(/\[/)
          table = header(scanner)
        else
          key, value = pair(scanner)
          store(table, key, value)
        end
        scanner.skip(/[ \t]*/)
        scanner.eos? || scanner.skip(/#.*/) || fail_at(scanner, "unexpected text")
        scanner.eos? || fail_at(scanner, "unexpected text")
      end
      @root
    end

    private

    def fail_at(scanner, what)
      raise Error, "line #{@line} does not parse: #{what} at column #{scanner.pos + 1}"
    end

    def header(scanner)
      names = [key(scanner)]
      names << key(scanner) while scanner.skip(/[ \t]*\.[ \t]*/)
      scanner.skip(/[ \t]*\]/) || fail_at(scanner, "an unclosed table header")
      path = names.join(".")
      @defined.include?(path) && raise(Error, "line #{@line}: the table [#{path}] is defined twice")
      @defined << path
      names.inject(@root) do |table, name|
        table[name] = {} unless table.key?(name)
        table[name].is_a?(Hash) || raise(Error, "line #{@line}: #{path} names a value, not a table")
        table[name]
      end
    end

    def key(scanner)
      scanner.skip(/[ \t]*/)
      scanner.scan(BARE_KEY) || fail_at(scanner, "a key was expected")
    end

    def pair(scanner)
      name = key(scanner)
      scanner.skip(/[ \t]*=[ \t]*/) || fail_at(scanner, "'=' was expected after #{name}")
      [name, value(scanner)]
    end

    def store(table, name, value)
      table.key?(name) && raise(Error, "line #{@line}: the key #{name} is given twice")
      table[name] = value
    end

    def value(scanner)
      if (text = scanner.scan(NUMBER))
        text.include?(".") ? text.to_f : text.to_i
      elsif scanner.skip(/"/)
        text = scanner.scan(/[^"\\]*/)
        scanner.skip(/"/) || fail_at(scanner, "a string must end on its line and hold no escape")
        text
      elsif scanner.skip(/\[/)
        items = []
        loop do
          scanner.skip(/[ \t]*/)
          break if scanner.skip(/\]/)
          items << value(scanner)
          scanner.skip(/[ \t]*/)
          next if scanner.skip(/,/)
          scanner.skip(/[ \t]*\]/) || fail_at(scanner, "',' or ']' was expected in an array")
          break
        end
        items
      elsif scanner.skip(/\{/)
        table = {}
        scanner.skip(/[ \t]*/)
        return table if scanner.skip(/\}/)
        loop do
          name, item = pair(scanner)
          store(table, name, item)
          scanner.skip(/[ \t]*/)
          next if scanner.skip(/,/)
          scanner.skip(/\}/) || fail_at(scanner, "',' or '}' was expected in an inline table")
          break
        end
        table
      else
        fail_at(scanner, "a number, a string, an array or an inline table was expected")
      end
    end
  end

  # one family's port plan: its width in nm, its cells, and for each edge the tracks as
  # [key, position in nm, port name], in the order of the file
  Family = Struct.new(:name, :width, :cells, :edges)

  # the template in nm
  class Template
    attr_reader :path, :families

    attr_reader :grid

    def initialize(path, data, grid)
      @path = path
      @data = data
      @grid = grid
      @lengths = {}
      @families = []
    end

    # a length in nm
    def length(key)
      @lengths.fetch(key) { raise Error, "#{@path}: #{key} is no length of the template" }
    end

    # every length in nm, refused where it is missing, not a number, not positive or off the grid
    def read_lengths
      widths = lookup("widths")
      widths.is_a?(Hash) && !widths.empty? || raise(Error, "#{@path}: [widths] holds no family width")
      (LENGTHS + widths.keys.collect { |name| "widths.#{name}" }).each { |key| read_length(key) }
      self
    end

    def read_length(key)
      value = lookup(key)
      value.is_a?(Numeric) || raise(Error, "#{@path}: #{key} must be a length in um, not #{value.inspect}")
      nanometres = (value * 1000.0).round
      ((value * 1000.0) - nanometres).abs < 1e-6 ||
        raise(Error, "#{@path}: #{key} = #{value} um is no whole number of nanometres")
      nanometres > 0 || raise(Error, "#{@path}: #{key} = #{value} must be a positive length in um")
      nanometres % @grid == 0 || raise(Error, "#{@path}: #{key} = #{value} um is off the #{@grid} nm grid")
      @lengths[key] = nanometres
    end

    def lookup(key)
      key.split(".").inject(@data) do |table, name|
        table.is_a?(Hash) && table.key?(name) || raise(Error, "#{@path}: the key #{key} is missing")
        table[name]
      end
    end

    def pitch
      length("pitch")
    end

    def row_height
      length("row_height")
    end

    # the slice: two rows mirrored about VDD
    def height
      2 * row_height
    end

    def middle
      row_height
    end

    def rail_width
      length("rails.width")
    end

    def track(key)
      METAL2_TRACKS.include?(key) ? length("metal2.#{key}") : length("metal3.#{key}")
    end

    def family_of(cell)
      found = @families.select { |family| family.cells.include?(cell) }
      found.size == 1 || raise(Error, "#{@path}: no family under [ports] names the cell #{cell}")
      found.first
    end

    # the port plans, checked as slicegen checks them
    def read_families
      ports = lookup("ports")
      ports.is_a?(Hash) && !ports.empty? || raise(Error, "#{@path}: [ports] holds no family")
      ports.each do |name, table|
        where = "ports.#{name}"
        table.is_a?(Hash) || raise(Error, "#{@path}: #{where} is no table")
        unknown = table.keys - %w[width cells] - EDGES
        unknown.empty? || raise(Error, "#{@path}: #{where} holds the unknown key #{unknown.first}")
        width_key = table["width"]
        width_key.is_a?(String) || raise(Error, "#{@path}: #{where}.width must name a key of [widths]")
        widths = lookup("widths")
      widths.key?(width_key) || raise(Error, "#{@path}: #{where}.width names #{width_key}, which is no key of [widths]")
      width = length("widths.#{width_key}")
        width % pitch == 0 || raise(Error, "#{@path}: widths.#{width_key} is not a whole number of pitches")
        cells = table["cells"]
        cells.is_a?(Array) && !cells.empty? && cells.all? { |cell| cell.is_a?(String) && !cell.empty? } ||
          raise(Error, "#{@path}: #{where}.cells must be a list of cell names")
        edges = EDGES.to_h { |edge| [edge, read_edge(where, edge, table[edge])] }
        [%w[top bottom], %w[left right]].each do |one, other|
          edges[one].collect(&:first).sort == edges[other].collect(&:first).sort ||
            raise(Error, "#{@path}: #{where}.#{one} and #{where}.#{other} use different tracks")
        end
        edges.values.all?(&:empty?) && raise(Error, "#{@path}: #{where} has no port")
        @families << Family.new(name, width, cells, edges)
      end
      all = @families.flat_map(&:cells)
      twice = all.find { |cell| all.count(cell) > 1 }
      twice && raise(Error, "#{@path}: the cell #{twice} is in two families")
      self
    end

    private

    def read_edge(where, edge, table)
      table.nil? && raise(Error, "#{@path}: the key #{where}.#{edge} is missing")
      table.is_a?(Hash) || raise(Error, "#{@path}: #{where}.#{edge} must be an inline table of track = port")
      allowed = %w[top bottom].include?(edge) ? METAL2_TRACKS : METAL3_TRACKS
      table.collect do |key, port|
        allowed.include?(key) || raise(Error, "#{@path}: #{where}.#{edge}.#{key} is no track of that edge")
        port.is_a?(String) && port.match?(PORT_NAME) ||
          raise(Error, "#{@path}: #{where}.#{edge}.#{key} must be a port name, not #{port.inspect}")
        [key, track(key), port]
      end
    end
  end

  # the template at path, with its port plans, every length on the kit's grid of `grid` nm
  def self.read(path, grid)
    grid.is_a?(Integer) && grid > 0 || raise(Error, "no manufacturing grid was given")
    path.to_s.empty? && raise(Error, "no template was given")
    File.file?(path) || raise(Error, "no template file #{path}")
    text = begin
      File.read(path)
    rescue SystemCallError => error
      raise Error, "#{path} cannot be read: #{error.message}"
    end
    data = begin
      Toml.parse(text)
    rescue Error => error
      raise Error, "#{path}: #{error.message}"
    end
    Template.new(path, data, grid).read_lengths.read_families
  end
end
